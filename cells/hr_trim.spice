* hr_trim - 5-bit rppd trim string with a 32-tap NMOS switch tree (horiref, IHP SG13G2)
*
* The loop current flows TOP -> string -> VSS. A binary tree of sg13_hv_nmos switches puts
* tap k (k = code) on SENSE; SENSE goes only to the error amplifier's input filter, so the
* switches carry no DC current and their Ron drops no volts.
* Tap law (ratio steps, D6): R(tap_k->VSS) = R16 * 1.014^-(k-16), R16 = 60 kohm, so that
* I = VTAP/R(tap) rises by 1.4 % a code; code 0 = TOP (74.9 kohm), code 31 = 48.7 kohm.
* String top at code 31: 0.6 V * 74.9k/48.7k = 0.92 V (<= 1.0 V).
*
* Segment k (tap k -> tap k+1) is ONE rppd of the same length, 10 um, with its width set to
* give dR_k = R(tap_k) - R(tap_k+1). rppd is R = rsh*l/(w+0.012u) + 2*35 ohm*um/w, so with
* l fixed the head share 70/(260*10 + 70) = 2.63 % is the same in every segment (to the
* 0.012 um width offset): the heads' -950 ppm/K and the uncornered head resistance then scale
* every step alike, and the ratio law holds at every corner and temperature.
* Widths on a 5 nm grid: step error < 0.1 % of a step. Bottom (tap 31 -> VSS, 48.7 kohm):
* four long bodies, w = 1 um, l = 47.12u each: heads 8*35 ohm = 0.57 % of R31, and 0.97 % of
* R(tap16->VSS) including the segments below tap 16 (D7: TC of R(tap->VSS) stays near the body's
* +170 ppm/K; trim_rt prints it).
* rppd bodies: bn (substrate) at VSS.
*
* T/TB arrive at VDD level from the level shifters. Each is RC-filtered to VSS at the tree
* (rppd 2 x 98 um x 0.5 um = 100 kohm, cap_cmim 15 um x 15 um = 0.34 pF, 4.7 MHz) so that the
* switch gates carry no supply RF into the taps (D2): 100 MHz is cut by 21x before it can
* couple through a switch's Cgs/Cgd (about 1 fF) into a ~30 kohm tap.
*
* Switches: sg13_hv_nmos w = 1 um, l = 1 um, body at VSS. At the lowest gate drive (2.7 V,
* ss, -40 C, tap 0.92 V) Vgs >= 1.7 V: Ron ~ 10-20 kohm, five in series, in series with the
* EA's 50 kohm input filter resistor. l = 1 um keeps the off-switch leakage between taps at
* 125 C to pA (it only mixes neighbouring taps through a high-impedance node).
* Tree: level 1 (bit 0) joins tap 2m (TB0) and tap 2m+1 (T0) into n1_m; level j (bit j-1)
* joins n(j-1)_2m (TBj-1) and n(j-1)_2m+1 (Tj-1); level 5 (bit 4) drives SENSE.
* Code 16 = 10000b: T4, TB3, TB2, TB1, TB0 on -> tap 16.

.subckt hr_trim TOP SENSE VSS T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0

* --- string: tap 0 = TOP ---
XRS0 TOP tp1 VSS rppd w=2.57u l=10u  ; seg 0, dR = 1035 ohm, w sets dR at equal head share
XRS1 tp1 tp2 VSS rppd w=2.605u l=10u  ; seg 1, dR = 1020 ohm, w sets dR at equal head share
XRS2 tp2 tp3 VSS rppd w=2.64u l=10u  ; seg 2, dR = 1006 ohm, w sets dR at equal head share
XRS3 tp3 tp4 VSS rppd w=2.68u l=10u  ; seg 3, dR = 993 ohm, w sets dR at equal head share
XRS4 tp4 tp5 VSS rppd w=2.715u l=10u  ; seg 4, dR = 979 ohm, w sets dR at equal head share
XRS5 tp5 tp6 VSS rppd w=2.755u l=10u  ; seg 5, dR = 965 ohm, w sets dR at equal head share
XRS6 tp6 tp7 VSS rppd w=2.795u l=10u  ; seg 6, dR = 952 ohm, w sets dR at equal head share
XRS7 tp7 tp8 VSS rppd w=2.83u l=10u  ; seg 7, dR = 939 ohm, w sets dR at equal head share
XRS8 tp8 tp9 VSS rppd w=2.87u l=10u  ; seg 8, dR = 926 ohm, w sets dR at equal head share
XRS9 tp9 tp10 VSS rppd w=2.91u l=10u  ; seg 9, dR = 913 ohm, w sets dR at equal head share
XRS10 tp10 tp11 VSS rppd w=2.955u l=10u  ; seg 10, dR = 900 ohm, w sets dR at equal head share
XRS11 tp11 tp12 VSS rppd w=2.995u l=10u  ; seg 11, dR = 888 ohm, w sets dR at equal head share
XRS12 tp12 tp13 VSS rppd w=3.035u l=10u  ; seg 12, dR = 876 ohm, w sets dR at equal head share
XRS13 tp13 tp14 VSS rppd w=3.08u l=10u  ; seg 13, dR = 864 ohm, w sets dR at equal head share
XRS14 tp14 tp15 VSS rppd w=3.125u l=10u  ; seg 14, dR = 852 ohm, w sets dR at equal head share
XRS15 tp15 tp16 VSS rppd w=3.165u l=10u  ; seg 15, dR = 840 ohm, w sets dR at equal head share
XRS16 tp16 tp17 VSS rppd w=3.21u l=10u  ; seg 16, dR = 828 ohm, w sets dR at equal head share
XRS17 tp17 tp18 VSS rppd w=3.255u l=10u  ; seg 17, dR = 817 ohm, w sets dR at equal head share
XRS18 tp18 tp19 VSS rppd w=3.3u l=10u  ; seg 18, dR = 806 ohm, w sets dR at equal head share
XRS19 tp19 tp20 VSS rppd w=3.35u l=10u  ; seg 19, dR = 795 ohm, w sets dR at equal head share
XRS20 tp20 tp21 VSS rppd w=3.395u l=10u  ; seg 20, dR = 784 ohm, w sets dR at equal head share
XRS21 tp21 tp22 VSS rppd w=3.445u l=10u  ; seg 21, dR = 773 ohm, w sets dR at equal head share
XRS22 tp22 tp23 VSS rppd w=3.49u l=10u  ; seg 22, dR = 762 ohm, w sets dR at equal head share
XRS23 tp23 tp24 VSS rppd w=3.54u l=10u  ; seg 23, dR = 752 ohm, w sets dR at equal head share
XRS24 tp24 tp25 VSS rppd w=3.59u l=10u  ; seg 24, dR = 741 ohm, w sets dR at equal head share
XRS25 tp25 tp26 VSS rppd w=3.64u l=10u  ; seg 25, dR = 731 ohm, w sets dR at equal head share
XRS26 tp26 tp27 VSS rppd w=3.69u l=10u  ; seg 26, dR = 721 ohm, w sets dR at equal head share
XRS27 tp27 tp28 VSS rppd w=3.745u l=10u  ; seg 27, dR = 711 ohm, w sets dR at equal head share
XRS28 tp28 tp29 VSS rppd w=3.795u l=10u  ; seg 28, dR = 701 ohm, w sets dR at equal head share
XRS29 tp29 tp30 VSS rppd w=3.85u l=10u  ; seg 29, dR = 691 ohm, w sets dR at equal head share
XRS30 tp30 tp31 VSS rppd w=3.905u l=10u  ; seg 30, dR = 682 ohm, w sets dR at equal head share
* bottom: tap 31 -> VSS, 4 x 12.18 kohm long bodies (heads 0.57 %)
XRB0 tp31 rb1 VSS rppd w=1u l=47.12u  ; long body: heads < 1 % of R31 (D7)
XRB1 rb1 rb2 VSS rppd w=1u l=47.12u  ; long body
XRB2 rb2 rb3 VSS rppd w=1u l=47.12u  ; long body
XRB3 rb3 VSS VSS rppd w=1u l=47.12u  ; long body

* --- gate filters: 100 kohm rppd + 0.34 pF cap_cmim to VSS on every T/TB line (D2) ---
XRFT0_1 T0 ft0_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFT0_2 ft0_m ft0 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFT0 ft0 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFTB0_1 TB0 ftb0_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFTB0_2 ftb0_m ftb0 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFTB0 ftb0 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFT1_1 T1 ft1_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFT1_2 ft1_m ft1 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFT1 ft1 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFTB1_1 TB1 ftb1_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFTB1_2 ftb1_m ftb1 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFTB1 ftb1 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFT2_1 T2 ft2_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFT2_2 ft2_m ft2 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFT2 ft2 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFTB2_1 TB2 ftb2_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFTB2_2 ftb2_m ftb2 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFTB2 ftb2 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFT3_1 T3 ft3_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFT3_2 ft3_m ft3 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFT3 ft3 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFTB3_1 TB3 ftb3_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFTB3_2 ftb3_m ftb3 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFTB3 ftb3 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFT4_1 T4 ft4_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFT4_2 ft4_m ft4 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFT4 ft4 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm
XRFTB4_1 TB4 ftb4_m VSS rppd w=0.5u l=98u  ; 50 kohm, half of the 100 kohm filter resistor
XRFTB4_2 ftb4_m ftb4 VSS rppd w=0.5u l=98u  ; 50 kohm
XCFTB4 ftb4 VSS cap_cmim w=15u l=15u  ; 0.34 pF: 4.7 MHz corner with 100 kohm

* --- switch tree (no current; w/l = 1u/1u, see header) ---
XS1_0 n1_0 ftb0 TOP VSS sg13_hv_nmos w=1u l=1u  ; tap 0, bit0 = 0
XS1_1 n1_0 ft0 tp1 VSS sg13_hv_nmos w=1u l=1u  ; tap 1, bit0 = 1
XS1_2 n1_1 ftb0 tp2 VSS sg13_hv_nmos w=1u l=1u  ; tap 2, bit0 = 0
XS1_3 n1_1 ft0 tp3 VSS sg13_hv_nmos w=1u l=1u  ; tap 3, bit0 = 1
XS1_4 n1_2 ftb0 tp4 VSS sg13_hv_nmos w=1u l=1u  ; tap 4, bit0 = 0
XS1_5 n1_2 ft0 tp5 VSS sg13_hv_nmos w=1u l=1u  ; tap 5, bit0 = 1
XS1_6 n1_3 ftb0 tp6 VSS sg13_hv_nmos w=1u l=1u  ; tap 6, bit0 = 0
XS1_7 n1_3 ft0 tp7 VSS sg13_hv_nmos w=1u l=1u  ; tap 7, bit0 = 1
XS1_8 n1_4 ftb0 tp8 VSS sg13_hv_nmos w=1u l=1u  ; tap 8, bit0 = 0
XS1_9 n1_4 ft0 tp9 VSS sg13_hv_nmos w=1u l=1u  ; tap 9, bit0 = 1
XS1_10 n1_5 ftb0 tp10 VSS sg13_hv_nmos w=1u l=1u  ; tap 10, bit0 = 0
XS1_11 n1_5 ft0 tp11 VSS sg13_hv_nmos w=1u l=1u  ; tap 11, bit0 = 1
XS1_12 n1_6 ftb0 tp12 VSS sg13_hv_nmos w=1u l=1u  ; tap 12, bit0 = 0
XS1_13 n1_6 ft0 tp13 VSS sg13_hv_nmos w=1u l=1u  ; tap 13, bit0 = 1
XS1_14 n1_7 ftb0 tp14 VSS sg13_hv_nmos w=1u l=1u  ; tap 14, bit0 = 0
XS1_15 n1_7 ft0 tp15 VSS sg13_hv_nmos w=1u l=1u  ; tap 15, bit0 = 1
XS1_16 n1_8 ftb0 tp16 VSS sg13_hv_nmos w=1u l=1u  ; tap 16, bit0 = 0
XS1_17 n1_8 ft0 tp17 VSS sg13_hv_nmos w=1u l=1u  ; tap 17, bit0 = 1
XS1_18 n1_9 ftb0 tp18 VSS sg13_hv_nmos w=1u l=1u  ; tap 18, bit0 = 0
XS1_19 n1_9 ft0 tp19 VSS sg13_hv_nmos w=1u l=1u  ; tap 19, bit0 = 1
XS1_20 n1_10 ftb0 tp20 VSS sg13_hv_nmos w=1u l=1u  ; tap 20, bit0 = 0
XS1_21 n1_10 ft0 tp21 VSS sg13_hv_nmos w=1u l=1u  ; tap 21, bit0 = 1
XS1_22 n1_11 ftb0 tp22 VSS sg13_hv_nmos w=1u l=1u  ; tap 22, bit0 = 0
XS1_23 n1_11 ft0 tp23 VSS sg13_hv_nmos w=1u l=1u  ; tap 23, bit0 = 1
XS1_24 n1_12 ftb0 tp24 VSS sg13_hv_nmos w=1u l=1u  ; tap 24, bit0 = 0
XS1_25 n1_12 ft0 tp25 VSS sg13_hv_nmos w=1u l=1u  ; tap 25, bit0 = 1
XS1_26 n1_13 ftb0 tp26 VSS sg13_hv_nmos w=1u l=1u  ; tap 26, bit0 = 0
XS1_27 n1_13 ft0 tp27 VSS sg13_hv_nmos w=1u l=1u  ; tap 27, bit0 = 1
XS1_28 n1_14 ftb0 tp28 VSS sg13_hv_nmos w=1u l=1u  ; tap 28, bit0 = 0
XS1_29 n1_14 ft0 tp29 VSS sg13_hv_nmos w=1u l=1u  ; tap 29, bit0 = 1
XS1_30 n1_15 ftb0 tp30 VSS sg13_hv_nmos w=1u l=1u  ; tap 30, bit0 = 0
XS1_31 n1_15 ft0 tp31 VSS sg13_hv_nmos w=1u l=1u  ; tap 31, bit0 = 1
XS2_0 n2_0 ftb1 n1_0 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_1 n2_0 ft1 n1_1 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_2 n2_1 ftb1 n1_2 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_3 n2_1 ft1 n1_3 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_4 n2_2 ftb1 n1_4 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_5 n2_2 ft1 n1_5 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_6 n2_3 ftb1 n1_6 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_7 n2_3 ft1 n1_7 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_8 n2_4 ftb1 n1_8 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_9 n2_4 ft1 n1_9 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_10 n2_5 ftb1 n1_10 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_11 n2_5 ft1 n1_11 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_12 n2_6 ftb1 n1_12 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_13 n2_6 ft1 n1_13 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS2_14 n2_7 ftb1 n1_14 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 0
XS2_15 n2_7 ft1 n1_15 VSS sg13_hv_nmos w=1u l=1u  ; bit1 = 1
XS3_0 n3_0 ftb2 n2_0 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 0
XS3_1 n3_0 ft2 n2_1 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 1
XS3_2 n3_1 ftb2 n2_2 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 0
XS3_3 n3_1 ft2 n2_3 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 1
XS3_4 n3_2 ftb2 n2_4 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 0
XS3_5 n3_2 ft2 n2_5 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 1
XS3_6 n3_3 ftb2 n2_6 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 0
XS3_7 n3_3 ft2 n2_7 VSS sg13_hv_nmos w=1u l=1u  ; bit2 = 1
XS4_0 n4_0 ftb3 n3_0 VSS sg13_hv_nmos w=1u l=1u  ; bit3 = 0
XS4_1 n4_0 ft3 n3_1 VSS sg13_hv_nmos w=1u l=1u  ; bit3 = 1
XS4_2 n4_1 ftb3 n3_2 VSS sg13_hv_nmos w=1u l=1u  ; bit3 = 0
XS4_3 n4_1 ft3 n3_3 VSS sg13_hv_nmos w=1u l=1u  ; bit3 = 1
XS5_0 SENSE ftb4 n4_0 VSS sg13_hv_nmos w=1u l=1u  ; bit4 = 0
XS5_1 SENSE ft4 n4_1 VSS sg13_hv_nmos w=1u l=1u  ; bit4 = 1

Cw_SENSE SENSE VSS 20f  ; estimated wire load, leaves the schematic once drawn
Cw_TOP TOP VSS 20f  ; estimated wire load, leaves the schematic once drawn
.ends hr_trim
