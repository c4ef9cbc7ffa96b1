* ==============================================================================
* cap_array.spice  Binary-weighted feedback capacitor array
* ==============================================================================

.subckt cap_array vg out code6 code5 code4 code3 code2 code1 code0 vdd vss

* ------------------------------------------------------------------------------
* Switch gate drive
* ------------------------------------------------------------------------------

xbuf6 gate6 code6 vdd vss sg13g2_buf_1
xbuf5 gate5 code5 vdd vss sg13g2_buf_1
xbuf4 gate4 code4 vdd vss sg13g2_buf_1
xbuf3 gate3 code3 vdd vss sg13g2_buf_1
xbuf2 gate2 code2 vdd vss sg13g2_buf_1
xbuf1 gate1 code1 vdd vss sg13g2_buf_1
xbuf0 gate0 code0 vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Switches on the summing-node side
* ------------------------------------------------------------------------------

* Every switch is 0.15 um of width per unit at one length, so R_on C is the
* same for every group and for C0. R_on C plus the series rppd make the lead
* that cancels the opamp's lag. R_on alone follows mobility and so rises
* about twice as fast with temperature as the lag does, so roughly 40 % of
* the lead comes from the switches and the rest from the rppd, whose share
* stays fixed once the code is trimmed.
* An unselected group is left floating behind its off switch. Its plate then
* follows out, so the opamp output never sees the unselected share as load
* (up to 2.1 pF to ground) and the opamp's phase margin does not move with code.

xsw6  plate6  gate6  common  vss  sg13_lv_nmos w=9.6u  l=0.45u ng=8  $ 64 units
xsw5  plate5  gate5  common  vss  sg13_lv_nmos w=4.8u  l=0.45u ng=4  $ 32 units
xsw4  plate4  gate4  common  vss  sg13_lv_nmos w=2.4u  l=0.45u ng=2  $ 16 units
xsw3  plate3  gate3  common  vss  sg13_lv_nmos w=1.2u  l=0.45u ng=1  $ 8 units
xsw2  plate2  gate2  common  vss  sg13_lv_nmos w=0.6u  l=0.45u ng=1  $ 4 units
xsw1  plate1  gate1  common  vss  sg13_lv_nmos w=0.3u  l=0.45u ng=1  $ 2 units
xsw0  plate0  gate0  common  vss  sg13_lv_nmos w=0.15u l=0.45u ng=1  $ 1 unit, 12 kOhm at tt

xlead common  vg     vss     rppd w=4u l=0.755u b=0                    $ 66 Ohm, fixed share of the lead

* ------------------------------------------------------------------------------
* Fixed capacitor C0 behind always-on switches
* ------------------------------------------------------------------------------

xfix1  out  platef1  cap_cmim w=19.6u l=19.6u  $ quarter of C0, 579 fF
xfix2  out  platef2  cap_cmim w=19.6u l=19.6u  $ quarter of C0, 579 fF
xfix3  out  platef3  cap_cmim w=19.6u l=19.6u  $ quarter of C0, 579 fF
xfix4  out  platef4  cap_cmim w=19.6u l=19.6u  $ quarter of C0, 579 fF
xswf1  platef1  vdd  common  vss  sg13_lv_nmos w=5.14u l=0.45u ng=4  $ 34.3 units
xswf2  platef2  vdd  common  vss  sg13_lv_nmos w=5.14u l=0.45u ng=4  $ 34.3 units
xswf3  platef3  vdd  common  vss  sg13_lv_nmos w=5.14u l=0.45u ng=4  $ 34.3 units
xswf4  platef4  vdd  common  vss  sg13_lv_nmos w=5.14u l=0.45u ng=4  $ 34.3 units

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------

* bit 0, 1 unit
xunit0_01  out  plate0  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 1, 2 units
xunit1_01  out  plate1  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit1_02  out  plate1  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 2, 4 units
xunit2_01  out  plate2  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit2_02  out  plate2  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit2_03  out  plate2  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit2_04  out  plate2  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 3, 8 units
xunit3_01  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_02  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_03  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_04  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_05  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_06  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_07  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit3_08  out  plate3  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 4, 16 units
xunit4_01  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_02  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_03  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_04  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_05  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_06  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_07  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_08  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_09  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_10  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_11  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_12  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_13  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_14  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_15  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit4_16  out  plate4  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 5, 32 units
xunit5_01  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_02  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_03  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_04  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_05  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_06  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_07  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_08  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_09  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_10  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_11  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_12  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_13  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_14  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_15  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_16  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_17  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_18  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_19  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_20  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_21  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_22  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_23  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_24  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_25  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_26  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_27  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_28  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_29  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_30  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_31  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit5_32  out  plate5  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

* bit 6, 64 units
xunit6_01  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_02  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_03  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_04  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_05  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_06  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_07  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_08  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_09  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_10  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_11  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_12  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_13  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_14  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_15  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_16  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_17  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_18  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_19  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_20  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_21  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_22  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_23  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_24  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_25  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_26  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_27  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_28  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_29  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_30  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_31  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_32  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_33  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_34  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_35  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_36  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_37  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_38  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_39  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_40  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_41  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_42  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_43  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_44  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_45  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_46  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_47  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_48  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_49  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_50  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_51  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_52  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_53  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_54  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_55  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_56  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_57  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_58  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_59  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_60  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_61  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_62  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_63  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter
xunit6_64  out  plate6  cap_cmim w=3.305u l=3.305u  $ 16.9 fF with perimeter

.ends cap_array
