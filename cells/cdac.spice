* cdac: one side of the DAC. 16 unit capacitors Cu = 1.3 pF (cap_cmim 29.39u x 29.39u: 1.5 fF/um2 and
* 0.04 fF/um of edge), each its
* own instance (independent mismatch), top plate (PLUS) on TOP. Groups: 3 = 8 units, 2 = 4, 1 = 2, 0 = 1,
* 4 = the half-LSB unit. Bottom node of group k: bk. Switches scale with the group (equal R*C per group) and with Cu: every width per unit below is 1.3x the
* 1.0 pF first cut's, so the settling in time constants is the first cut's.
* Sizes come from ss_cold (ss, 1.08 V, 0 C), where an lv TG near 0.55 V has ~80 kohm*um and an NMOS at
* 0.5 V ~44 kohm*um (Vtn + Vtp ~ VDD):
*  SMP to VIN: TG 5.2u + 5.2u per unit: tail tau 18 ns at the worst input (0.55 V, ss_cold, with the 100-ohm
*    source and RST in series), 13 tau in the 240 ns track phase.
*  Mk to VCM (0.5 V): NMOS only, 1.95u per unit (~29 kohm per unit, tau ~29 ns per group at ss_cold): the
*    groups left on VCM carry the top-plate kick of every step; 0.6u/unit (1 pF) left 0.9 LSB at the fall.
*    At 0.5 V a PMOS adds 5..7 % of the conductance at every corner (Vsg = 0.5 V), so it would only add
*    gate charge; MkB is not used.
*  UPk and D to VREFP (1.0 V): PMOS only, 0.26u per unit. Its Vsg is VREFP = 1.0 V whatever the bottom
*    voltage (~3 kohm*um); an NMOS there has Vgs = VDD - 1.0 = 0.08..0.32 V and adds nothing. UPk, D unused.
*  DNk to VREFN (0 V): NMOS only, 0.2u per unit (0.195u rounded to the 10 nm finger grid). Vgs = VDD (~0.9 kohm*um at ss_cold);
*    a PMOS at 0 V has Vsg = 0 and never conducts. DNkB is not used.
*  RST to VCMT (0.3 V): NMOS 20.8u, ~150 ohm at ss_cold: top reset and sampling tau well inside one phase.
* Junction areas: the kit's sg13_lv_* compute as/ad/ps/pd from w and ng when as = 0 (the default), so none
* are given here.
.subckt cdac TOP VIN VCM VREFP VREFN VCMT RST SMP SMPB
+ M4 M4B M3 M3B M2 M2B M1 M1B M0 M0B
+ UP3 UP3B UP2 UP2B UP1 UP1B UP0 UP0B
+ DN3 DN3B DN2 DN2B DN1 DN1B DN0 DN0B
+ D DB VDD VSS
* --- unit capacitors (top = PLUS on TOP)
XC3_0 TOP b3 cap_cmim w=29.39u l=29.39u   ; Cu = 1.3 pF: model/cdac_mismatch.py, the smallest Cu whose 3-sigma draw of
*   harmonics 2..8 stays at or below -76 dBc in three sets of 1000 draws (1.2 pF gave -75.8 in one set)
XC3_1 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_2 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_3 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_4 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_5 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_6 TOP b3 cap_cmim w=29.39u l=29.39u
XC3_7 TOP b3 cap_cmim w=29.39u l=29.39u
XC2_0 TOP b2 cap_cmim w=29.39u l=29.39u
XC2_1 TOP b2 cap_cmim w=29.39u l=29.39u
XC2_2 TOP b2 cap_cmim w=29.39u l=29.39u
XC2_3 TOP b2 cap_cmim w=29.39u l=29.39u
XC1_0 TOP b1 cap_cmim w=29.39u l=29.39u
XC1_1 TOP b1 cap_cmim w=29.39u l=29.39u
XC0_0 TOP b0 cap_cmim w=29.39u l=29.39u
XC4_0 TOP b4 cap_cmim w=29.39u l=29.39u
* --- top-plate reset
XMR TOP RST VCMT VSS sg13_lv_nmos w=20.8u l=0.13u ng=4   ; ~150 ohm at ss_cold: 30 pF reset in ~5 ns
* --- group 3, 8 unit(s)
XSN3 b3 SMP VIN VSS sg13_lv_nmos w=41.6u l=0.13u ng=8   ; SMP TG, 5.2u/unit
XSP3 b3 SMPB VIN VDD sg13_lv_pmos w=41.6u l=0.13u ng=8   ; SMP TG, 5.2u/unit
XMN3 b3 M3 VCM VSS sg13_lv_nmos w=15.6u l=0.13u ng=4   ; to VCM, 1.95u/unit
XUP3 b3 UP3B VREFP VDD sg13_lv_pmos w=2.08u l=0.13u ng=1   ; to VREFP, 0.26u/unit
XDN3 b3 DN3 VREFN VSS sg13_lv_nmos w=1.6u l=0.13u ng=1   ; to VREFN, 0.2u/unit
* --- group 2, 4 unit(s)
XSN2 b2 SMP VIN VSS sg13_lv_nmos w=20.8u l=0.13u ng=4   ; SMP TG, 5.2u/unit
XSP2 b2 SMPB VIN VDD sg13_lv_pmos w=20.8u l=0.13u ng=4   ; SMP TG, 5.2u/unit
XMN2 b2 M2 VCM VSS sg13_lv_nmos w=7.8u l=0.13u ng=2   ; to VCM, 1.95u/unit
XUP2 b2 UP2B VREFP VDD sg13_lv_pmos w=1.04u l=0.13u ng=1   ; to VREFP, 0.26u/unit
XDN2 b2 DN2 VREFN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; to VREFN, 0.2u/unit
* --- group 1, 2 unit(s)
XSN1 b1 SMP VIN VSS sg13_lv_nmos w=10.4u l=0.13u ng=2   ; SMP TG, 5.2u/unit
XSP1 b1 SMPB VIN VDD sg13_lv_pmos w=10.4u l=0.13u ng=2   ; SMP TG, 5.2u/unit
XMN1 b1 M1 VCM VSS sg13_lv_nmos w=3.9u l=0.13u ng=1   ; to VCM, 1.95u/unit
XUP1 b1 UP1B VREFP VDD sg13_lv_pmos w=0.52u l=0.13u ng=1   ; to VREFP, 0.26u/unit
XDN1 b1 DN1 VREFN VSS sg13_lv_nmos w=0.4u l=0.13u ng=1   ; to VREFN, 0.2u/unit
* --- group 0, 1 unit(s)
XSN0 b0 SMP VIN VSS sg13_lv_nmos w=5.2u l=0.13u ng=1   ; SMP TG, 5.2u/unit
XSP0 b0 SMPB VIN VDD sg13_lv_pmos w=5.2u l=0.13u ng=1   ; SMP TG, 5.2u/unit
XMN0 b0 M0 VCM VSS sg13_lv_nmos w=1.95u l=0.13u ng=1   ; to VCM, 1.95u/unit
XUP0 b0 UP0B VREFP VDD sg13_lv_pmos w=0.26u l=0.13u ng=1   ; to VREFP, 0.26u/unit
XDN0 b0 DN0 VREFN VSS sg13_lv_nmos w=0.2u l=0.13u ng=1   ; to VREFN, 0.2u/unit
* --- half-LSB unit
XSN4 b4 SMP VIN VSS sg13_lv_nmos w=5.2u l=0.13u ng=1   ; SMP TG, 5.2u/unit
XSP4 b4 SMPB VIN VDD sg13_lv_pmos w=5.2u l=0.13u ng=1   ; SMP TG, 5.2u/unit
XMN4 b4 M4 VCM VSS sg13_lv_nmos w=1.95u l=0.13u ng=1   ; to VCM, 1.95u/unit
XDP4 b4 DB VREFP VDD sg13_lv_pmos w=0.26u l=0.13u ng=1   ; D: to VREFP, 0.26u/unit
.ends cdac
