* nominal differential full scale (peak) of the converter, from the dac's capacitances
* taken from the dac_weights bench at tt (full_scale_mv) on the extracted array, with the comparator and switch loads on the top plates,
* before the comparator's tail was left on; dac_weights now gives 755.9 mV, so the inputs sit 0.5 % further out
.param full_scale=0.7594
