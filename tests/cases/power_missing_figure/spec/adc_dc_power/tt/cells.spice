* The cells of bench adc_dc
* sample_switch, extracted by Magic
* dac_array, extracted by Magic
* dac_driver, extracted by Magic
* comparator, extracted by Magic
* level_shifter, extracted by Magic
* sky130_fd_sc_hd__buf_2
