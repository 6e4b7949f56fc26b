* hr_bandgap -- horiref bandgap: start-up, amplifier and Kuijk core (instances and nets only)
* VTAP: ~0.6 V divider tap for hr_vtoi. IBN: 2.0 uA sink biasing hr_ea. BYPB: hr_startup's
* bias-gate bypass (low while it kicks and a few us after), to hr_bgamp here and hr_ea in hr_vtoi.
* KON, KONB: hr_startup's Y and its inverse, high (low) from power-up until the kick ends: hr_bgamp's
* tail pre-bias and P7 diode (start-up aids).
* Loop: INP = VA, INN = VB (VB rises faster than VA with VBG); OUT = VBG.
.subckt hr_bandgap VDD VSS VTAP IBN BYPB IPTAT
XSU VDD VSS VBG VA KICK BYPB KON KONB hr_startup
XAMP VDD VSS VA VB VBG IBN KICK BYPB KON KONB hr_bgamp
XCORE VBG VA VB VTAP VSS PC hr_bgcore
XPT VDD VSS PC IPTAT hr_ptat
.ends hr_bandgap
