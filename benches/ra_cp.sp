* ra_cp: top-plate load of the RA and of the loop-filter switches, for G0 = 11 + 8 C_p / C_DAC
* AC differential drive of VTP / VTN (+1 and -1 at 1 MHz, so the current into VTP is the load of one
* side to the differential virtual ground) around VCMT, RA off (as during the share),
* SH1 and SH2X on (Cr1 and Cr2 attached as in a normal conversion). Per side:
*   c_share_pf: all that the top plate sees from these cells; minus the nominal 3 C_LF (6 units)
*   cp_ra_pf: the RA's own input (pair and neutralisation), measured with the switches off
*   cu_pf: one cap_cmim unit of lf_caps as the kit models it (at this corner)
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMT vcmt 0 0.3
VTP vtp 0 dc 0.3 ac 1
VTN vtn 0 dc 0.3 ac -1
VSH sh 0 {vdd}
VOFF off 0 0
VONB onb 0 {vdd}
VU u 0 dc 0 ac 1
XB vb vddb 0 ra_bias
XT off onb off onb off onb off onb off onb off onb vb tail vdda 0 ra_trim
XA vtp vtn rap ran tail vdda 0 ra
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 sh sh off off off off off off off off
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
* one unit alone
XU u 0 cap_cmim w=29.39u l=29.39u
.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let csh = imag(-i(VTP))/w
let cu = imag(-i(VU))/w
let x = real(csh)*1e12
set c_share = "$&x"
let x = real(cu)*1e12
set cu_pf = "$&x"
alter VSH dc = 0
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cra = imag(-i(VTP))/w
let x = real(cra)*1e12
set cp_ra = "$&x"
echo "c_share_pf = $c_share"
echo "cu_pf = $cu_pf"
echo "cp_ra_pf = $cp_ra"
let x = $c_share - 6*$cu_pf
echo "cp_mine_pf = $&x"
.endc
.end
