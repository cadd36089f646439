* lf_caps: loop-filter capacitors of nova-hush, both sides.
* Cr1 = 4 Cu, Cr2 = Cr3 = 2 Cu per side, Cu = 1.3 pF, the CDAC's unit (C_LF = C_DAC/8 = 2 Cu).
* CkP / CkN are the outer plates (cap_cmim PLUS, the less parasitic plate); Jk joins the
* MINUS plates of the P and N capacitor of pair k, so a store or a share moves only
* differential charge (design review R7). Every unit is its own instance: each draws its
* own mismatch, as the units of a common-centroid array do.
* Unit: w = l = 29.39u gives 1.3 pF at 1.5 fF/um2 and 0.04 fF/um of edge (typical cap corner), as cdac.
.subckt lf_caps C1P C1N J1 C2P C2N J2 C3P C3N J3
* Cr1, P side: 4 units = 2 C_LF
XC1P0 C1P J1 cap_cmim w=29.39u l=29.39u
XC1P1 C1P J1 cap_cmim w=29.39u l=29.39u
XC1P2 C1P J1 cap_cmim w=29.39u l=29.39u
XC1P3 C1P J1 cap_cmim w=29.39u l=29.39u
* Cr1, N side: 4 units
XC1N0 C1N J1 cap_cmim w=29.39u l=29.39u
XC1N1 C1N J1 cap_cmim w=29.39u l=29.39u
XC1N2 C1N J1 cap_cmim w=29.39u l=29.39u
XC1N3 C1N J1 cap_cmim w=29.39u l=29.39u
* Cr2, P and N sides: 2 units each = C_LF
XC2P0 C2P J2 cap_cmim w=29.39u l=29.39u
XC2P1 C2P J2 cap_cmim w=29.39u l=29.39u
XC2N0 C2N J2 cap_cmim w=29.39u l=29.39u
XC2N1 C2N J2 cap_cmim w=29.39u l=29.39u
* Cr3, P and N sides: 2 units each = C_LF
XC3P0 C3P J3 cap_cmim w=29.39u l=29.39u
XC3P1 C3P J3 cap_cmim w=29.39u l=29.39u
XC3N0 C3N J3 cap_cmim w=29.39u l=29.39u
XC3N1 C3N J3 cap_cmim w=29.39u l=29.39u
.ends lf_caps
