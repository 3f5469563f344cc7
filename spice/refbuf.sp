.subckt refbuf VDDA VSS IBIAS VREF_IN VREF
XOTA VDDA VSS IBIAS VREF_IN FB GATE ref_ota
XFOL VDDA VSS GATE FB VREF ref_follower
.ends refbuf
