ptat_core_check: horiref/model.py eq. 5 against the kit's devices (not the project's cells)
* An ideal-loop Kuijk core as rev 4 draws it: Q1 as 6 unit npn13G2, Q2 as 48, IPTAT's 30 copies
* (base VA, collectors on PC held at 0.85 V by a source), R2a = R2b = rppd 0.5u/392u, R1 0.5u/53u
* (hr_bgcore's sizes), VBG from an ideal amplifier holding VA = VB. Typical libraries, no mismatch.
* Run by hand (h13c, not in CI): sed "s#\$PDK_NGSPICE#$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice#"
* tests/cases/ptat_core_check.sp > build/x.sp; ngspice -b build/x.sp. Its records are
* tests/cases/ptat_core_check.txt; tests/test_model_ptat.py puts them into eq. 5: within 0.08 % of
* the copies' current over -40..125 C, slope 3265 against 3270 ppm/K at 27 C (plain
* 5 VT ln 8 / R1: -0.4..-2.2 %, 3168 ppm/K).
* Records "@core T": d1 the copies' collector current, d2 R1's r_dc, d3 a Q1 unit's beta, d4 VA,
* d5 VA - VB. Two .dc temp sweeps from 27 C (operating points from scratch at -40 and 125 C fell
* into the zero state: this core has no start-up).
.lib $PDK_NGSPICE/models/cornerRES.lib res_typ
.lib $PDK_NGSPICE/models/cornerHBT.lib hbt_typ
EAMP vbg 0 va vb 1e5
.nodeset v(vbg)=1.1 v(va)=0.68 v(vb)=0.68
XR2A vbg va 0 rppd w=0.5u l=392u
XR2B vbg vb 0 rppd w=0.5u l=392u
XR1 vb ve2 0 rppd w=0.5u l=53u
VPC pc 0 0.85
XQ1_1 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_2 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_3 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_4 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_5 va va 0 0 npn13G2 Nx=1 selft=0
XQ1_6 va va 0 0 npn13G2 Nx=1 selft=0
XQ2_1 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_2 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_3 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_4 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_5 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_6 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_7 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_8 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_9 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_10 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_11 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_12 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_13 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_14 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_15 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_16 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_17 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_18 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_19 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_20 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_21 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_22 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_23 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_24 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_25 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_26 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_27 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_28 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_29 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_30 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_31 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_32 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_33 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_34 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_35 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_36 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_37 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_38 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_39 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_40 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_41 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_42 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_43 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_44 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_45 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_46 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_47 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQ2_48 ve2 ve2 0 0 npn13G2 Nx=1 selft=0
XQC_1 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_2 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_3 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_4 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_5 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_6 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_7 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_8 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_9 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_10 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_11 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_12 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_13 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_14 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_15 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_16 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_17 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_18 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_19 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_20 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_21 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_22 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_23 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_24 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_25 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_26 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_27 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_28 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_29 pc va 0 0 npn13G2 Nx=1 selft=0
XQC_30 pc va 0 0 npn13G2 Nx=1 selft=0
.control
pre_osdi $PDK_NGSPICE/osdi/r3_cmc.osdi
save all @n.xr1.nr1[r_dc] @q.xq1_1.qnpn13g2[beta]
dc temp 27 -40 -1
foreach t 27 0 -40
  let n = 27 - $t
  let d1 = -i(vpc)[n]
  let d2 = @n.xr1.nr1[r_dc][n]
  let d3 = @q.xq1_1.qnpn13g2[beta][n]
  let d4 = v(va)[n]
  let d5 = v(va)[n] - v(vb)[n]
  echo "@core $t"
  print d1 d2 d3 d4 d5
end
dc temp 27 125 1
foreach t 85 125
  let n = $t - 27
  let d1 = -i(vpc)[n]
  let d2 = @n.xr1.nr1[r_dc][n]
  let d3 = @q.xq1_1.qnpn13g2[beta][n]
  let d4 = v(va)[n]
  let d5 = v(va)[n] - v(vb)[n]
  echo "@core $t"
  print d1 d2 d3 d4 d5
end
.endc
.end
