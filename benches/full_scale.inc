* nominal differential full scale (peak) of the converter, from the dac's capacitances
* taken from the dac_weights bench at tt (full_scale_mv) on the extracted array, with the comparator and switch loads on the top plates
.param full_scale=0.7594
