* bottom-plate switches of the dac: vref or ground for each group and side

.subckt dac_switches VDDD VSS VREF DNP10 DNP9 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 DNN10 DNN9 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0

* m12 p side
XMAPP10 GRP10 DNP10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow rise: break before make at the return to vref
XMANP10 GRP10 DNP10 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast fall: vref opens first on a step
XMBPP10 DBP10 DNP10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP10 DBP10 DNP10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP10 GSP10 DBP10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage delays the ground switch
XMCNP10 GSP10 DBP10 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP10 BP10 GRP10 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt: about 0.3 V overdrive passing 0.8 V at ss_cold
XMSP10 BP10 GSP10 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.5 um a unit settles a group to 0.1 LSB in a few ns

* m8 p side
XMAPP9 GRP9 DNP9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP9 GRP9 DNP9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP9 DBP9 DNP9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP9 DBP9 DNP9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP9 GSP9 DBP9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNP9 GSP9 DBP9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP9 BP9 GRP9 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP9 BP9 GSP9 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* m4 p side
XMAPP8 GRP8 DNP8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP8 GRP8 DNP8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP8 DBP8 DNP8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP8 DBP8 DNP8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP8 GSP8 DBP8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP8 GSP8 DBP8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP8 BP8 GRP8 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP8 BP8 GSP8 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3 p side
XMAPP7 GRP7 DNP7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP7 GRP7 DNP7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP7 DBP7 DNP7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP7 DBP7 DNP7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP7 GSP7 DBP7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP7 GSP7 DBP7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP7 BP7 GRP7 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSP7 BP7 GSP7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m2 p side
XMAPP6 GRP6 DNP6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP6 GRP6 DNP6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP6 DBP6 DNP6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP6 DBP6 DNP6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP6 GSP6 DBP6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP6 GSP6 DBP6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP6 BP6 GRP6 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP6 BP6 GSP6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m1 p side
XMAPP5 GRP5 DNP5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP5 GRP5 DNP5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP5 DBP5 DNP5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP5 DBP5 DNP5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP5 GSP5 DBP5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP5 GSP5 DBP5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP5 BP5 GRP5 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP5 BP5 GSP5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* l16 p side
XMAPP4 GRP4 DNP4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP4 GRP4 DNP4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP4 DBP4 DNP4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP4 DBP4 DNP4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP4 GSP4 DBP4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNP4 GSP4 DBP4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP4 BP4 GRP4 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP4 BP4 GSP4 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* l8 p side
XMAPP3 GRP3 DNP3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP3 GRP3 DNP3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP3 DBP3 DNP3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP3 DBP3 DNP3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP3 GSP3 DBP3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNP3 GSP3 DBP3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP3 BP3 GRP3 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 BP3 GSP3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* l4 p side
XMAPP2 GRP2 DNP2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP2 GRP2 DNP2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP2 DBP2 DNP2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP2 DBP2 DNP2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP2 GSP2 DBP2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP2 GSP2 DBP2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP2 BP2 GRP2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2 BP2 GSP2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* l2 p side
XMAPP1 GRP1 DNP1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP1 GRP1 DNP1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP1 DBP1 DNP1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP1 DBP1 DNP1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP1 GSP1 DBP1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP1 GSP1 DBP1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP1 BP1 GRP1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 BP1 GSP1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* l1 p side
XMAPP0 GRP0 DNP0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANP0 GRP0 DNP0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPP0 DBP0 DNP0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP0 DBP0 DNP0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPP0 GSP0 DBP0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP0 GSP0 DBP0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP0 BP0 GRP0 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP0 BP0 GSP0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* m12 n side
XMAPN10 GRN10 DNN10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN10 GRN10 DNN10 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPN10 DBN10 DNN10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN10 DBN10 DNN10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN10 GSN10 DBN10 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN10 GSN10 DBN10 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN10 BN10 GRN10 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN10 BN10 GSN10 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* m8 n side
XMAPN9 GRN9 DNN9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN9 GRN9 DNN9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPN9 DBN9 DNN9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN9 DBN9 DNN9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN9 GSN9 DBN9 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN9 GSN9 DBN9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN9 BN9 GRN9 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN9 BN9 GSN9 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* m4 n side
XMAPN8 GRN8 DNN8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN8 GRN8 DNN8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN8 DBN8 DNN8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN8 DBN8 DNN8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN8 GSN8 DBN8 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN8 GSN8 DBN8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN8 BN8 GRN8 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN8 BN8 GSN8 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3 n side
XMAPN7 GRN7 DNN7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN7 GRN7 DNN7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN7 DBN7 DNN7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN7 DBN7 DNN7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN7 GSN7 DBN7 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN7 GSN7 DBN7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN7 BN7 GRN7 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN7 BN7 GSN7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* m2 n side
XMAPN6 GRN6 DNN6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN6 GRN6 DNN6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN6 DBN6 DNN6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN6 DBN6 DNN6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN6 GSN6 DBN6 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN6 GSN6 DBN6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN6 BN6 GRN6 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN6 BN6 GSN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m1 n side
XMAPN5 GRN5 DNN5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN5 GRN5 DNN5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN5 DBN5 DNN5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN5 DBN5 DNN5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN5 GSN5 DBN5 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN5 GSN5 DBN5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN5 BN5 GRN5 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN5 BN5 GSN5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* l16 n side
XMAPN4 GRN4 DNN4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN4 GRN4 DNN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPN4 DBN4 DNN4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN4 DBN4 DNN4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN4 GSN4 DBN4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN4 GSN4 DBN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN4 BN4 GRN4 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN4 BN4 GSN4 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* l8 n side
XMAPN3 GRN3 DNN3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN3 GRN3 DNN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPN3 DBN3 DNN3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN3 DBN3 DNN3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN3 GSN3 DBN3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNN3 GSN3 DBN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN3 BN3 GRN3 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 BN3 GSN3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* l4 n side
XMAPN2 GRN2 DNN2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN2 GRN2 DNN2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN2 DBN2 DNN2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN2 DBN2 DNN2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN2 GSN2 DBN2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN2 GSN2 DBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN2 BN2 GRN2 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 BN2 GSN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* l2 n side
XMAPN1 GRN1 DNN1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN1 GRN1 DNN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN1 DBN1 DNN1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN1 DBN1 DNN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN1 GSN1 DBN1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN1 GSN1 DBN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN1 BN1 GRN1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 BN1 GSN1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* l1 n side
XMAPN0 GRN0 DNN0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMANN0 GRN0 DNN0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBPN0 DBN0 DNN0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNN0 DBN0 DNN0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCPN0 GSN0 DBN0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNN0 GSN0 DBN0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN0 BN0 GRN0 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN0 BN0 GSN0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends dac_switches
