* trim_inv: inverter for one trim bit, T -> TB (ra_trim's bit switches take TB on their gates).
* The trim bits are static during a conversion: the controller changes T only at the end of a
* calibration step (P4, RA off) and holds it through normal conversions, so they need no break-before-
* make delay and no driver: the controller's output drives T and this inverter makes TB. Minimum
* devices: the load is one bit switch's gate (<= 8u x 0.13u, ~10 fF); no static current.
.subckt trim_inv IN OUT VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   ; rise of TB (bit off) in < 1 ns into 10 fF
XN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  ; fall of TB (bit on) in < 1 ns into 10 fF
.ends trim_inv
