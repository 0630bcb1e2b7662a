.subckt preamp vdd vss plate_col plate_ramp hold hold_ref vpre preset_n nbias bias_en o1

* INPUT PAIR
XM1 d1 g_col tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 16 um2 for matching, wide for low Vgs headroom
XM2 o1 g_ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TAIL
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 2x the bias diode, 16 uA, wide for a low Vdsat

* MIRROR LOAD
* lvt because pfet_01v8 needs about 1.3 V of Vsg at 8 uA at ss, which 1.4 V cannot spare. Short and wide for a
* low Vsg, which sets the top of the gates' range.
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 0.25 uA/sq, the density of inverter 1's switch
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* OUTPUT SHUNT
* Sets the stage gain near 30 so the o1 pole stays well above the loop's unity gain. It carries no current at balance,
* so o1 rests at the mirror diode's voltage.
XR1 o1 d1 vss sky130_fd_pr__res_high_po w=0.35 l=560

* COLUMN GATE
XC1 g_col plate_col sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ C, 4 units
XC2 g_col plate_col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3 g_col plate_col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4 g_col plate_col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC5 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ Cbias, 9 units
XC6 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC7 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC10 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC11 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC12 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC13 g_col vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC14 g_col hold sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ Cos, 1 unit

* RAMP GATE
XC15 g_ramp plate_ramp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC16 g_ramp plate_ramp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC17 g_ramp plate_ramp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC18 g_ramp plate_ramp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC19 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC20 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC21 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC22 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC23 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC24 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC25 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC26 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC27 g_ramp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC28 g_ramp hold_ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PRESET
* lvt, because vpre sits near 1 V, too little Vsg for pfet_01v8 at ss. Long, because an lvt pfet of l = 0.35
* leaks nanoamps at 85 C and lets the two gates droop apart during the ramp.
XM6 g_col preset_n vpre vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 30 pA off at fs, 85 C, 100 kOhm on at ss, 0 C
XM7 g_ramp preset_n vpre vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN PULL-UP
XM8 o1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends preamp
