* Ladder values are written by channel/ladder.py: change them there and rerun it.
.subckt link ipd pad

* BUMP AND TRACE
.subckt link_ladder tap0 tap8
* END TAP
Cline0 tap0 0 7.5f $ line capacitance
Rdiel0_1 tap0 diel0_1 46.61k $ dielectric pole 1 GHz
Cdiel0_1 diel0_1 0 3.415f $ dielectric pole 1 GHz
Rdiel0_2 tap0 diel0_2 8.794k $ dielectric pole 5.3 GHz
Cdiel0_2 diel0_2 0 3.415f $ dielectric pole 5.3 GHz

* SECTION 1
Lline1 tap0 line1 37.5p $ line inductance
Rdc1 line1 skin1_1 125m $ dc resistance
Rskin1_1 skin1_1 skin1_2 697.6m $ skin pole 0.1 GHz
Lskin1_1 skin1_1 skin1_2 1.11n $ skin pole 0.1 GHz
Rskin1_2 skin1_2 skin1_3 152.2m $ skin pole 0.376 GHz
Lskin1_2 skin1_2 skin1_3 64.47p $ skin pole 0.376 GHz
Rskin1_3 skin1_3 skin1_4 1.214 $ skin pole 1.41 GHz
Lskin1_3 skin1_3 skin1_4 136.9p $ skin pole 1.41 GHz
Rskin1_4 skin1_4 tap1 1.965 $ skin pole 5.3 GHz
Lskin1_4 skin1_4 tap1 59.01p $ skin pole 5.3 GHz
Cline1 tap1 0 15f $ line capacitance
Rdiel1_1 tap1 diel1_1 23.3k $ dielectric pole 1 GHz
Cdiel1_1 diel1_1 0 6.83f $ dielectric pole 1 GHz
Rdiel1_2 tap1 diel1_2 4.397k $ dielectric pole 5.3 GHz
Cdiel1_2 diel1_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 2
Lline2 tap1 line2 37.5p $ line inductance
Rdc2 line2 skin2_1 125m $ dc resistance
Rskin2_1 skin2_1 skin2_2 697.6m $ skin pole 0.1 GHz
Lskin2_1 skin2_1 skin2_2 1.11n $ skin pole 0.1 GHz
Rskin2_2 skin2_2 skin2_3 152.2m $ skin pole 0.376 GHz
Lskin2_2 skin2_2 skin2_3 64.47p $ skin pole 0.376 GHz
Rskin2_3 skin2_3 skin2_4 1.214 $ skin pole 1.41 GHz
Lskin2_3 skin2_3 skin2_4 136.9p $ skin pole 1.41 GHz
Rskin2_4 skin2_4 tap2 1.965 $ skin pole 5.3 GHz
Lskin2_4 skin2_4 tap2 59.01p $ skin pole 5.3 GHz
Cline2 tap2 0 15f $ line capacitance
Rdiel2_1 tap2 diel2_1 23.3k $ dielectric pole 1 GHz
Cdiel2_1 diel2_1 0 6.83f $ dielectric pole 1 GHz
Rdiel2_2 tap2 diel2_2 4.397k $ dielectric pole 5.3 GHz
Cdiel2_2 diel2_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 3
Lline3 tap2 line3 37.5p $ line inductance
Rdc3 line3 skin3_1 125m $ dc resistance
Rskin3_1 skin3_1 skin3_2 697.6m $ skin pole 0.1 GHz
Lskin3_1 skin3_1 skin3_2 1.11n $ skin pole 0.1 GHz
Rskin3_2 skin3_2 skin3_3 152.2m $ skin pole 0.376 GHz
Lskin3_2 skin3_2 skin3_3 64.47p $ skin pole 0.376 GHz
Rskin3_3 skin3_3 skin3_4 1.214 $ skin pole 1.41 GHz
Lskin3_3 skin3_3 skin3_4 136.9p $ skin pole 1.41 GHz
Rskin3_4 skin3_4 tap3 1.965 $ skin pole 5.3 GHz
Lskin3_4 skin3_4 tap3 59.01p $ skin pole 5.3 GHz
Cline3 tap3 0 15f $ line capacitance
Rdiel3_1 tap3 diel3_1 23.3k $ dielectric pole 1 GHz
Cdiel3_1 diel3_1 0 6.83f $ dielectric pole 1 GHz
Rdiel3_2 tap3 diel3_2 4.397k $ dielectric pole 5.3 GHz
Cdiel3_2 diel3_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 4
Lline4 tap3 line4 37.5p $ line inductance
Rdc4 line4 skin4_1 125m $ dc resistance
Rskin4_1 skin4_1 skin4_2 697.6m $ skin pole 0.1 GHz
Lskin4_1 skin4_1 skin4_2 1.11n $ skin pole 0.1 GHz
Rskin4_2 skin4_2 skin4_3 152.2m $ skin pole 0.376 GHz
Lskin4_2 skin4_2 skin4_3 64.47p $ skin pole 0.376 GHz
Rskin4_3 skin4_3 skin4_4 1.214 $ skin pole 1.41 GHz
Lskin4_3 skin4_3 skin4_4 136.9p $ skin pole 1.41 GHz
Rskin4_4 skin4_4 tap4 1.965 $ skin pole 5.3 GHz
Lskin4_4 skin4_4 tap4 59.01p $ skin pole 5.3 GHz
Cline4 tap4 0 15f $ line capacitance
Rdiel4_1 tap4 diel4_1 23.3k $ dielectric pole 1 GHz
Cdiel4_1 diel4_1 0 6.83f $ dielectric pole 1 GHz
Rdiel4_2 tap4 diel4_2 4.397k $ dielectric pole 5.3 GHz
Cdiel4_2 diel4_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 5
Lline5 tap4 line5 37.5p $ line inductance
Rdc5 line5 skin5_1 125m $ dc resistance
Rskin5_1 skin5_1 skin5_2 697.6m $ skin pole 0.1 GHz
Lskin5_1 skin5_1 skin5_2 1.11n $ skin pole 0.1 GHz
Rskin5_2 skin5_2 skin5_3 152.2m $ skin pole 0.376 GHz
Lskin5_2 skin5_2 skin5_3 64.47p $ skin pole 0.376 GHz
Rskin5_3 skin5_3 skin5_4 1.214 $ skin pole 1.41 GHz
Lskin5_3 skin5_3 skin5_4 136.9p $ skin pole 1.41 GHz
Rskin5_4 skin5_4 tap5 1.965 $ skin pole 5.3 GHz
Lskin5_4 skin5_4 tap5 59.01p $ skin pole 5.3 GHz
Cline5 tap5 0 15f $ line capacitance
Rdiel5_1 tap5 diel5_1 23.3k $ dielectric pole 1 GHz
Cdiel5_1 diel5_1 0 6.83f $ dielectric pole 1 GHz
Rdiel5_2 tap5 diel5_2 4.397k $ dielectric pole 5.3 GHz
Cdiel5_2 diel5_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 6
Lline6 tap5 line6 37.5p $ line inductance
Rdc6 line6 skin6_1 125m $ dc resistance
Rskin6_1 skin6_1 skin6_2 697.6m $ skin pole 0.1 GHz
Lskin6_1 skin6_1 skin6_2 1.11n $ skin pole 0.1 GHz
Rskin6_2 skin6_2 skin6_3 152.2m $ skin pole 0.376 GHz
Lskin6_2 skin6_2 skin6_3 64.47p $ skin pole 0.376 GHz
Rskin6_3 skin6_3 skin6_4 1.214 $ skin pole 1.41 GHz
Lskin6_3 skin6_3 skin6_4 136.9p $ skin pole 1.41 GHz
Rskin6_4 skin6_4 tap6 1.965 $ skin pole 5.3 GHz
Lskin6_4 skin6_4 tap6 59.01p $ skin pole 5.3 GHz
Cline6 tap6 0 15f $ line capacitance
Rdiel6_1 tap6 diel6_1 23.3k $ dielectric pole 1 GHz
Cdiel6_1 diel6_1 0 6.83f $ dielectric pole 1 GHz
Rdiel6_2 tap6 diel6_2 4.397k $ dielectric pole 5.3 GHz
Cdiel6_2 diel6_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 7
Lline7 tap6 line7 37.5p $ line inductance
Rdc7 line7 skin7_1 125m $ dc resistance
Rskin7_1 skin7_1 skin7_2 697.6m $ skin pole 0.1 GHz
Lskin7_1 skin7_1 skin7_2 1.11n $ skin pole 0.1 GHz
Rskin7_2 skin7_2 skin7_3 152.2m $ skin pole 0.376 GHz
Lskin7_2 skin7_2 skin7_3 64.47p $ skin pole 0.376 GHz
Rskin7_3 skin7_3 skin7_4 1.214 $ skin pole 1.41 GHz
Lskin7_3 skin7_3 skin7_4 136.9p $ skin pole 1.41 GHz
Rskin7_4 skin7_4 tap7 1.965 $ skin pole 5.3 GHz
Lskin7_4 skin7_4 tap7 59.01p $ skin pole 5.3 GHz
Cline7 tap7 0 15f $ line capacitance
Rdiel7_1 tap7 diel7_1 23.3k $ dielectric pole 1 GHz
Cdiel7_1 diel7_1 0 6.83f $ dielectric pole 1 GHz
Rdiel7_2 tap7 diel7_2 4.397k $ dielectric pole 5.3 GHz
Cdiel7_2 diel7_2 0 6.83f $ dielectric pole 5.3 GHz

* SECTION 8
Lline8 tap7 line8 37.5p $ line inductance
Rdc8 line8 skin8_1 125m $ dc resistance
Rskin8_1 skin8_1 skin8_2 697.6m $ skin pole 0.1 GHz
Lskin8_1 skin8_1 skin8_2 1.11n $ skin pole 0.1 GHz
Rskin8_2 skin8_2 skin8_3 152.2m $ skin pole 0.376 GHz
Lskin8_2 skin8_2 skin8_3 64.47p $ skin pole 0.376 GHz
Rskin8_3 skin8_3 skin8_4 1.214 $ skin pole 1.41 GHz
Lskin8_3 skin8_3 skin8_4 136.9p $ skin pole 1.41 GHz
Rskin8_4 skin8_4 tap8 1.965 $ skin pole 5.3 GHz
Lskin8_4 skin8_4 tap8 59.01p $ skin pole 5.3 GHz
Cline8 tap8 0 7.5f $ line capacitance
Rdiel8_1 tap8 diel8_1 46.61k $ dielectric pole 1 GHz
Cdiel8_1 diel8_1 0 3.415f $ dielectric pole 1 GHz
Rdiel8_2 tap8 diel8_2 8.794k $ dielectric pole 5.3 GHz
Cdiel8_2 diel8_2 0 3.415f $ dielectric pole 5.3 GHz
.ends link_ladder

* PHOTODIODE
Cpd ipd 0 60f $ photodiode junction
Rpd ipd bump 20 $ photodiode series resistance
Xladder bump pad link_ladder

* PAD AND ESD
Cpad pad 0 80f $ pad and ESD diodes
.ends link
