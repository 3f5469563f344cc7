* differential bridge capacitor dac with the equivalent split capacitor
* every unit is its own mim device (4 x 4 um, about 34 fF) so each draws its own mismatch
* top plates (first terminal) on the sampled nodes, bottom plates on the switched nodes

.subckt dac_array TOPP TOPN XP XN BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS

* msb array, P side: 12 8 4 3 2 1 units
XCpm12_0 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_1 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_2 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_3 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_4 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_5 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_6 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_7 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_8 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_9 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_10 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm12_11 TOPP BP10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_0 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_1 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_2 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_3 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_4 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_5 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_6 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm8_7 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm4_0 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm4_1 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm4_2 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm4_3 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm3_0 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm3_1 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm3_2 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm2_0 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm2_1 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpm1_0 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* bridge, 3 units, top plate on topp
* the bottom plate's substrate parasitic lands on xp and is absorbed by the dummy trim
XCpbridge_0 TOPP XP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpbridge_1 TOPP XP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpbridge_2 TOPP XP sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* lsb array, P side: l16 is the unit split from the msb array
XCpl16_0 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_1 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_2 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_3 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_4 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_5 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_6 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_7 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_8 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_9 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_10 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_11 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_12 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_13 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_14 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl16_15 XP BP4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_0 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_1 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_2 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_3 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_4 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_5 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_6 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl8_7 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl4_0 XP BP2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl4_1 XP BP2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl4_2 XP BP2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl4_3 XP BP2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl2_0 XP BP1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl2_1 XP BP1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpl1_0 XP BP0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* lsb dummy: 14 units less the node-x parasitic
XCpdummy_0 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_1 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_2 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_3 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_4 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_5 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_6 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_7 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_8 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_9 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_10 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_11 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCpdummy_12 XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* trim of 0.33 unit: sized on the extracted array with the join-switch junction on node x
XCpdummy_trim XP VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2

* msb array, N side: 12 8 4 3 2 1 units
XCnm12_0 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_1 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_2 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_3 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_4 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_5 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_6 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_7 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_8 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_9 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_10 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm12_11 TOPN BN10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_0 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_1 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_2 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_3 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_4 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_5 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_6 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm8_7 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm4_0 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm4_1 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm4_2 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm4_3 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm3_0 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm3_1 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm3_2 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm2_0 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm2_1 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnm1_0 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* bridge, 3 units, top plate on topn
XCnbridge_0 TOPN XN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnbridge_1 TOPN XN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnbridge_2 TOPN XN sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* lsb array, N side: l16 is the unit split from the msb array
XCnl16_0 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_1 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_2 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_3 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_4 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_5 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_6 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_7 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_8 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_9 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_10 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_11 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_12 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_13 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_14 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl16_15 XN BN4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_0 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_1 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_2 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_3 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_4 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_5 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_6 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl8_7 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl4_0 XN BN2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl4_1 XN BN2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl4_2 XN BN2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl4_3 XN BN2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl2_0 XN BN1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl2_1 XN BN1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCnl1_0 XN BN0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* lsb dummy: 14 units less the node-x parasitic
XCndummy_0 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_1 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_2 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_3 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_4 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_5 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_6 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_7 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_8 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_9 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_10 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_11 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCndummy_12 XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* trim of 0.33 unit, as on the p side
XCndummy_trim XN VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2

.ends dac_array
