* lf_switch: loop-filter switches of nova-hush (NMOS only).
* Why no PMOS: every node here stays below about 0.5 V (top plates at VCMT = 0.3 V +- the residue,
* RA outputs 0.21 .. 0.48 V at +-s over the corners, joined nodes near the outputs' common mode), so
* an NMOS gate at VDD conducts everywhere, while a PMOS with its gate at 0 V would see VSG <= 0.5 V,
* about |VT| at ss_cold: junction load and little conductance.
* Gates come from the X side of a driver (0 / VDD).
* SH1: C1P-VTP, C1N-VTN. SH2X / SH3X: crossed share of Cr2 / Cr3. SH2S: straight share of Cr2
* (calibration); both Cr2 paths are present in every mode, so the top-plate load C_p never changes.
* STOk: CkP-OUTP, CkN-OUTN. LRk: CkP-Jk, CkN-Jk, Jk-VCMT.
.subckt lf_switch VTP VTN OUTP OUTN C1P C1N J1 C2P C2N J2 C3P C3N J3
+ SH1 SH2X SH3X SH2S STO1 STO2 STO3 LR1 LR2 LR3 VCMT VDD VSS
* ---- share switches: ~1 kohm at ss_cold: tau ~ 4 ns with Cr1 and the CDAC in series (<= 35 ns)
XSH1P C1P SH1 VTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSH1N C1N SH1 VTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSH2XP C2P SH2X VTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSH2XN C2N SH2X VTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSH3XP C3P SH3X VTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSH3XN C3N SH3X VTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSH2SP C2P SH2S VTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSH2SN C2N SH2S VTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
* ---- store switches: in series with the RA's R_out (~11 kohm). An NMOS here conducts poorly at
* the high RA output at ss_cold (1.08 V, 0 C: 1u/0.13u is ~3 kohm at 0.3 V, 7 kohm at 0.4 V,
* 14.5 kohm at 0.45 V); the difference between the high and the low side's resistance is a
* compression of the stored gain. Each capacitor's switch is sized to its capacitance (W/C equal:
* 8u for Cr1 = 4 Cu, 4u for Cr2 and Cr3 = 2 Cu), so the three stores have one time constant and
* one compression at every corner: calibration sets (2 G1 + G2)/3 (Cr1 and Cr2 shared straight),
* while normal conversions' loop gain at DC is 2 G1 - G2 (Cr_k crossed), so any G1 - G2 moves the
* loop 4/3 (G1 - G2) away from the calibrated gain. With Cr2/Cr3 at 2u (half Cr1's W/C) G2/G1 was
* 0.976 at +-s and 0.995 at +-s/4 at ss_cold (1.001 / 1.003 at tt / ff_hot); at 4u 0.997 and
* 1.000 at ss_cold and within 0.05 % at tt and ff_hot (hand store bench, design notes). Hold
* droop of Cr2 at ff_hot: 0.0021 LSB at 4u (0.0007 at 2u; limit 0.01; benches/ra_store.sp).
* Not larger: each switch's channel charge lands on the floating common mode of its capacitor pair
* at the break (12u/0.2u on Cr1 drove it 0.3 V below VSS; 8u leaves the plates at worst ~40 mV
* below VSS at ss_cold, 12u 90 mV); with W/C equal Cr2's and Cr3's plates take the same kick.
XSTO1P C1P STO1 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=1
XSTO1N C1N STO1 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=1
XSTO2P C2P STO2 OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSTO2N C2N STO2 OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSTO3P C3P STO3 OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSTO3N C3N STO3 OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1
* ---- per-pair reset: each plate to its joined node, the joined node to VCMT (~120 ns window;
* 2u: ~1 kohm, tau = 4 ns into Cr1)
XLR1P C1P LR1 J1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XLR1N C1N LR1 J1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XLR1J J1 LR1 VCMT VSS sg13_lv_nmos w=2u l=0.13u ng=1
XLR2P C2P LR2 J2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLR2N C2N LR2 J2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLR2J J2 LR2 VCMT VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLR3P C3P LR3 J3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLR3N C3N LR3 J3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLR3J J3 LR3 VCMT VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lf_switch
