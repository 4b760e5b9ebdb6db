.subckt divider vout trim0 trim1 trim2 trim3 vfb vov vdd vss

* upper leg
* 30 units of 23.6k, 1.2 Mohm in all for 2.5 uA at 3 V
xupper1 vout upper1 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper10 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper11 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper12 upper11 upper12 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper13 upper12 upper13 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper14 upper13 upper14 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper15 upper14 upper15 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper16 upper15 upper16 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper17 upper16 upper17 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper18 upper17 upper18 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper19 upper18 upper19 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper20 upper19 upper20 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper21 upper20 upper21 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper22 upper21 upper22 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper23 upper22 upper23 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper24 upper23 upper24 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper25 upper24 upper25 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper26 upper25 upper26 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper27 upper26 upper27 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper28 upper27 upper28 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper29 upper28 upper29 vss sky130_fd_pr__res_high_po w=1.41 l=101.28
xupper30 upper29 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=101.28

* tap segments
* graded for equal 9.65 mV output steps with every head included. four 1.41 um
* resistors in parallel keep the step mismatch well inside the 10 mV limit, and their
* width bias matches the legs, which holds the tap ratios at every corner.
xsegment0a tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=26.86
xsegment0b tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=26.86
xsegment0c tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=26.86
xsegment0d tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=26.86
xsegment1a tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=26.68
xsegment1b tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=26.68
xsegment1c tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=26.68
xsegment1d tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=26.68
xsegment2a tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=26.49
xsegment2b tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=26.49
xsegment2c tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=26.49
xsegment2d tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=26.49
xsegment3a tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=26.31
xsegment3b tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=26.31
xsegment3c tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=26.31
xsegment3d tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=26.31
xsegment4a tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=26.13
xsegment4b tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=26.13
xsegment4c tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=26.13
xsegment4d tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=26.13
xsegment5a tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=25.96
xsegment5b tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=25.96
xsegment5c tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=25.96
xsegment5d tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=25.96
xsegment6a tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=25.78
xsegment6b tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=25.78
xsegment6c tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=25.78
xsegment6d tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=25.78
xsegment7a tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=25.61
xsegment7b tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=25.61
xsegment7c tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=25.61
xsegment7d tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=25.61
xsegment8a tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=25.44
xsegment8b tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=25.44
xsegment8c tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=25.44
xsegment8d tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=25.44
xsegment9a tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=25.27
xsegment9b tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=25.27
xsegment9c tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=25.27
xsegment9d tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=25.27
xsegment10a tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=25.10
xsegment10b tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=25.10
xsegment10c tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=25.10
xsegment10d tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=25.10
xsegment11a tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=24.93
xsegment11b tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=24.93
xsegment11c tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=24.93
xsegment11d tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=24.93
xsegment12a tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=24.77
xsegment12b tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=24.77
xsegment12c tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=24.77
xsegment12d tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=24.77
xsegment13a tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=24.60
xsegment13b tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=24.60
xsegment13c tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=24.60
xsegment13d tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=24.60
xsegment14a tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=24.44
xsegment14b tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=24.44
xsegment14c tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=24.44
xsegment14d tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=24.44

* lower leg
* 20 units of 23.4k
xlower1 tap15 lower1 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower8 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower9 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower10 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower11 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower12 lower11 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower13 lower12 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower14 lower13 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower15 lower14 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower16 lower15 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower17 lower16 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower18 lower17 lower18 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower19 lower18 lower19 vss sky130_fd_pr__res_high_po w=1.41 l=100.55
xlower20 lower19 vss vss sky130_fd_pr__res_high_po w=1.41 l=100.55

* feed-forward zero
* 2 pF across the 708k upper leg puts the zero near 110 kHz. it is split between both
* ends of the tap segments because the lower leg loads tap15 and would otherwise roll
* off the low taps near 10 MHz. no shunt capacitor is placed, since the string
* parasitics already hold the feedback factor near 0.72 at 2 MHz.
xcff tap0 vout sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcfflow tap15 vout sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* trim complements
* 0.5 um long to keep leakage low at 85 C
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap tree, trim0 nearest the taps
xfirst0_0 tap0 eighth0 trim0_b trim0 vdd vss divider_switch
xfirst0_1 tap1 eighth0 trim0 trim0_b vdd vss divider_switch
xfirst1_0 tap2 eighth1 trim0_b trim0 vdd vss divider_switch
xfirst1_1 tap3 eighth1 trim0 trim0_b vdd vss divider_switch
xfirst2_0 tap4 eighth2 trim0_b trim0 vdd vss divider_switch
xfirst2_1 tap5 eighth2 trim0 trim0_b vdd vss divider_switch
xfirst3_0 tap6 eighth3 trim0_b trim0 vdd vss divider_switch
xfirst3_1 tap7 eighth3 trim0 trim0_b vdd vss divider_switch
xfirst4_0 tap8 eighth4 trim0_b trim0 vdd vss divider_switch
xfirst4_1 tap9 eighth4 trim0 trim0_b vdd vss divider_switch
xfirst5_0 tap10 eighth5 trim0_b trim0 vdd vss divider_switch
xfirst5_1 tap11 eighth5 trim0 trim0_b vdd vss divider_switch
xfirst6_0 tap12 eighth6 trim0_b trim0 vdd vss divider_switch
xfirst6_1 tap13 eighth6 trim0 trim0_b vdd vss divider_switch
xfirst7_0 tap14 eighth7 trim0_b trim0 vdd vss divider_switch
xfirst7_1 tap15 eighth7 trim0 trim0_b vdd vss divider_switch
xsecond0_0 eighth0 quarter0 trim1_b trim1 vdd vss divider_switch
xsecond0_1 eighth1 quarter0 trim1 trim1_b vdd vss divider_switch
xsecond1_0 eighth2 quarter1 trim1_b trim1 vdd vss divider_switch
xsecond1_1 eighth3 quarter1 trim1 trim1_b vdd vss divider_switch
xsecond2_0 eighth4 quarter2 trim1_b trim1 vdd vss divider_switch
xsecond2_1 eighth5 quarter2 trim1 trim1_b vdd vss divider_switch
xsecond3_0 eighth6 quarter3 trim1_b trim1 vdd vss divider_switch
xsecond3_1 eighth7 quarter3 trim1 trim1_b vdd vss divider_switch
xthird0_0 quarter0 half0 trim2_b trim2 vdd vss divider_switch
xthird0_1 quarter1 half0 trim2 trim2_b vdd vss divider_switch
xthird1_0 quarter2 half1 trim2_b trim2 vdd vss divider_switch
xthird1_1 quarter3 half1 trim2 trim2_b vdd vss divider_switch
xfourth_0 half0 vfb trim3_b trim3 vdd vss divider_switch
xfourth_1 half1 vfb trim3 trim3_b vdd vss divider_switch

* over-voltage string
* vov has its own string because cff lifts the main string above its zero, which would
* give a tap there a fast gain near 0.76 and trip the comparator on normal transients.
* 21 equal units of 200k put vov at exactly 8/21 (1.2/3.15) and draw 0.7 uA at 3 V.
* the caps are in the inverse ratio of the legs, with the comparator gate and the poly
* parasitics counted in the lower one, and hold vov/vout within 3% of 0.381 to 100 MHz.
xsense1 vout sense1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense2 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense3 sense2 sense3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense4 sense3 sense4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense5 sense4 sense5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense6 sense5 sense6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense7 sense6 sense7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense8 sense7 sense8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense9 sense8 sense9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense10 sense9 sense10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense11 sense10 sense11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense12 sense11 sense12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense13 sense12 vov vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense14 vov sense13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense15 sense13 sense14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense16 sense14 sense15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense17 sense15 sense16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense18 sense16 sense17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense19 sense17 sense18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense20 sense18 sense19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense21 sense19 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xcsenseupper vov vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsenselower vov vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends divider

* tap switch
* the lvt pfet passes the taps near 1.2 V at the slow corner and the nfet passes them
* below about 0.8 V during start-up. four in series with a 50 fF load keep the tree pole
* above 65 MHz at every corner.
.subckt divider_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends divider_switch
