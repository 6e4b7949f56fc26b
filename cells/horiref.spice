* horiref: trimmed, EMI-hardened 10 uA current reference and bias distribution (top cell).
* Parent: instances and nets only. The decks include hr_bandgap.spice, hr_vtoi.spice and this file.
*   VDD      analog supply 2.7..3.6 V (RF rides on it)
*   VSS      the one substrate ground
*   VDDD     1.08..1.32 V, the trim code's digital supply; feeds only the level shifters' low side
*   TRIM4..0 trim code at VDDD level, 16 = mid-code, current rises with code
*   IOUT3..0 four 10 uA sinks, 0.8 V..VDD
*   IPTAT    one sink proportional to absolute temperature, ~10 uA at 27 C, 0.8 V..VDD (not trimmed)
.subckt horiref VDD VSS VDDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT3 IOUT2 IOUT1 IOUT0 IPTAT
* bandgap: VTAP ~ 0.6 V with the string's TC; IBN sinks the error amplifier's bias; BYPB is the
* start-up's bypass of the bias-gate filters in hr_bgamp and hr_ea; IPTAT is hr_ptat's cascoded
* sink of the core's 30 unit copies of Q1 (5 x I(Q1))
Xbg  VDD VSS VTAP IBN BYPB IPTAT hr_bandgap
* 1.2 -> 3.3 V level shifters: Q = code bits at VDD level, QB their complements; code 16 with VDDD absent
Xls  VDD VDDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 hr_lshift
* V-to-I loop: forces VTAP across R(tap->VSS) of the trim string; IMIR is the matched copy
Xvi  VDD VSS VTAP IBN T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 IMIR BYPB hr_vtoi
* distribution: IMIR into a cascoded NMOS diode, four 1:1 cascoded sinks
Xdi  VDD VSS IMIR IOUT3 IOUT2 IOUT1 IOUT0 hr_dist
.ends horiref
