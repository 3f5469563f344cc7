* estimated loads of the wires between blocks until the converter is drawn
* 0.1 fF/um for met1 or met2 beside its neighbours

.subckt routes VSS TOPP TOPN VINP VINN SAMPLE CLKC PD ASSIST OUTP OUTN

* top plates
* The TOP exits leave the array's top edge 159 um apart and the comparator sits midway above them.
* Each switch sits beside its side's X exit, 51 um from the TOP exit.
CTPC TOPP VSS 9f $ exit to the comparator's input pair, 90 um
CTNC TOPN VSS 9f
CTPS TOPP VSS 5.6f $ exit to the switch, 56 um
CTNS TOPN VSS 5.6f

* inputs and sample line
CVP VINP VSS 5f $ pin to the switch, 50 um
CVN VINN VSS 5f
CS SAMPLE VSS 8f $ from the driver at the array's centre line to both switches, 40 um each
CSC SAMPLE VSS 6f $ from the same driver up to the comparator's tail dump, 60 um

* comparator controls and outputs
CCLK CLKC VSS 8f $ 80 um from the logic's clock buffer
CPD PD VSS 8f $ 80 um from the logic
CAS ASSIST VSS 8f $ 80 um from the logic
COP OUTP VSS 8f $ 80 um to the logic's input buffer
CON OUTN VSS 8f

.ends routes
