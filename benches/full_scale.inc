* nominal differential full scale (peak) of the converter
* dac_weights at tt (full_scale_mv) on the extracted array with the comparator, sampler and switch loads
.param full_scale=0.7161
