reference buffer start-up
.include $ROOT/spice/refbuf.sp

* supply ramp, the 0.8 V reference is present from t = 0
VDDA VDDA 0 pwl(0 0 1u {vdd})
VREF0 REF0 0 0.8
RIN REF0 VREF_IN 1k

* bias, with the comparator held in reset as its load
XBIAS VDDA 0 0 IBIAS bias_gen
VCMPSUP VDDA VDDA_CMP 0
XCMP VDDA_CMP 0 0 0 IBIAS 0 0 CMP CMP CMPOUTP CMPOUTN comparator
VCMP CMP 0 0.9

XBUF VDDA 0 0 0 IBIAS VREF_IN VREF refbuf

* dac load
CDAC VREF 0 2.5p

.control
set num_threads=1
save v(vref)
tran 2n 10u uic

* settled value and band, from the last 2 us
meas tran vref_final avg v(vref) from=9u to=10u
meas tran vref_tail_pp pp v(vref) from=8u to=10u
let band = 1.5m
let vref_error = abs(v(vref) - vref_final)
meas tran t_settle when vref_error=1.5m fall=last

* a tail that still moves means the run never settled, so settle_us is left unprinted and the row fails
if vref_tail_pp < band
  let settle_us = t_settle*1e6
  print settle_us
else
  echo VREF still moving at the end of the run
end
.endc
.end
