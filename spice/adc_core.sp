* analog core of the converter: sampler, dac, comparator, reference and bias

.subckt adc_core VDDA VDDD VSS VINP VINN VREF_IN PD ASSIST SAMPLE CLKC DNP10 DNP9 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 DNN10 DNN9 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 OUTP OUTN

* bias and reference
xbias VDDA VSS PD IBIAS bias_gen
xref VDDA VSS PD ASSIST IBIAS VREF_IN VREF refbuf

* sampler
xbootp VDDA VSS SAMPLE VINP TOPP XP bootstrap
xbootn VDDA VSS SAMPLE VINN TOPN XN bootstrap

* dac
xdac TOPP TOPN XP XN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS dac_array
xsw VDDD VSS VREF DNP10 DNP9 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 DNN10 DNN9 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 dac_switches

* comparator
xcmp VDDA VSS PD ASSIST IBIAS SAMPLE CLKC TOPP TOPN OUTP OUTN comparator

* wires between blocks
xroutes VSS TOPP TOPN VINP VINN SAMPLE CLKC PD ASSIST OUTP OUTN routes

.ends adc_core
