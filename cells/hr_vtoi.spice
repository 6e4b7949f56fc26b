* hr_vtoi - V-to-I loop: error amplifier, pass device and trim string (horiref, IHP SG13G2)
* Instances and nets only. The loop forces SENSE (the selected tap) to VTAP, so the string
* current is VTAP / R(tap->VSS); IMIR is its matched copy for hr_dist.
* Loop sign (D1): SENSE -> EA INP, VTAP -> EA INN (each through the EA's own input RC).

.subckt hr_vtoi VDD VSS VTAP IBN T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 IMIR BYPB
xea VDD VSS SENSE VTAP GATE IBN BYPB hr_ea
xpass VDD VSS GATE TOP IMIR hr_pass
xtrim TOP SENSE VSS T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 hr_trim
.ends hr_vtoi
