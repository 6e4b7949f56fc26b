* hr_bandgap -- horiref bandgap: start-up, amplifier and Kuijk core (instances and nets only)
* VTAP: ~0.6 V divider tap for hr_vtoi. IBN: 2.0 uA sink biasing hr_ea.
* Loop: INP = VA, INN = VB (VB rises faster than VA with VBG); OUT = VBG.
.subckt hr_bandgap VDD VSS VTAP IBN
XSU VDD VSS VBG VA KICK hr_startup
XAMP VDD VSS VA VB VBG IBN KICK hr_bgamp
XCORE VBG VA VB VTAP VSS hr_bgcore
.ends hr_bandgap
