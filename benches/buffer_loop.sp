reference buffer loop gain

* supply and reference input
VDDA VDDA 0 {vdd}
VREF0 REF0 0 0.8
RIN REF0 VREF_IN 1k

* bias, with the comparator held in reset as its load
XBIAS VDDA 0 0 IBIAS bias_gen
VCMPSUP VDDA VDDA_CMP 0
XCMP VDDA_CMP 0 0 0 IBIAS 0 0 CMP CMP CMPOUTP CMPOUTN comparator
VCMP CMP 0 0.9

* loop broken at the ota's inverting input
XOTA VDDA 0 0 IBIAS VREF_IN INN GATE ref_ota
XFOL VDDA 0 0 0 GATE FB VREF ref_follower
LBREAK FB INN 1e9
CBREAK INN INJ 1
VINJ INJ 0 dc 0 ac 1

* dac load
CDAC VREF 0 2.5p

.control
set num_threads=1
save v(fb) v(inn)
ac dec 40 1 10g
let loop = -v(fb)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac deg_unity find loop_deg when loop_db=0 fall=1
meas ac gain_low find loop_db at=1
let phase_margin_deg = 180 + deg_unity
let ugf_mhz = f_unity/1e6
let loop_gain_db = gain_low
print phase_margin_deg ugf_mhz loop_gain_db
.endc
.end
