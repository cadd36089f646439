* nova_hush: the converter's analog core, instances only (not a listed cell; decks .include it).
* Port and timing contract: docs/interfaces.md. The plan: nova-hush architecture, "Loop" and "Blocks".
*
* Supplies are split so the power bench can name each part: VDDA feeds the residue amplifier, its trim
* and bias and the switches' n-wells; VDDC the comparator; VDDD the switch drivers. All three sit at vdd.
* c_* are the controller's logic outputs as they leave the bridges; every switching control passes a
* driver before it reaches a gate, so the gate charge of every switch is drawn from VDDD. The trim bits
* c_t* are static during conversions: the controller's outputs drive ra_trim's T inputs directly and one
* trim_inv a bit makes TB (five 8-device drivers were 7 % of the converter's devices, each evaluated at every time point).
.subckt nova_hush VINP VINN VREFP VREFN VCM VCMT VDDA VDDC VDDD VSS
+ c_rst c_smp c_pm4 c_pm3 c_pm2 c_pm1 c_pm0 c_pup3 c_pup2 c_pup1 c_pup0 c_pdn3 c_pdn2 c_pdn1 c_pdn0 c_pd
+ c_nm4 c_nm3 c_nm2 c_nm1 c_nm0 c_nup3 c_nup2 c_nup1 c_nup0 c_ndn3 c_ndn2 c_ndn1 c_ndn0 c_nd
+ c_sh1 c_sh2x c_sh3x c_sh2s c_sto1 c_sto2 c_sto3 c_lr1 c_lr2 c_lr3 c_raen c_compclk
+ c_t4 c_t3 c_t2 c_t1 c_t0 COMP VTP VTN

* ---- switch drivers: break fast, make about 3 ns late (R1); SMP breaks late so the top opens first
XDRST  c_rst  rst  rstb  VDDD VSS drv
XDSMP  c_smp  smp  smpb  VDDD VSS drv_late
XDPM4  c_pm4  pm4  pm4b  VDDD VSS drv
* Groups 3 and 2 switch alike on both sides in every mode (the controller's NM[3:2] equal PM[3:2], NDN[3:2]
* equal PUP[3:2] and NUP[3:2] equal PDN[3:2]: rtl/ctrl.sv, outputs): one driver serves both sides, its
* OUTB the P side's VREFP PMOS and its OUT the N side's VREFN NMOS (or both sides' VCM NMOS); the
* controller's N twins c_nm3 c_nm2 c_nup3 c_nup2 c_ndn3 c_ndn2 are left unconnected. Loads: the VCM
* switches of group 3 on both sides, 2 x 15.6u (~50 fF), within the driver's 60 fF.
XDPM3  c_pm3  pm3  pm3b  VDDD VSS drv
XDPM2  c_pm2  pm2  pm2b  VDDD VSS drv
XDPM1  c_pm1  pm1  pm1b  VDDD VSS drv
XDPM0  c_pm0  pm0  pm0b  VDDD VSS drv
XDPUP3 c_pup3 pup3 pup3b VDDD VSS drv
XDPUP2 c_pup2 pup2 pup2b VDDD VSS drv
XDPUP1 c_pup1 pup1 pup1b VDDD VSS drv
XDPUP0 c_pup0 pup0 pup0b VDDD VSS drv
XDPDN3 c_pdn3 pdn3 pdn3b VDDD VSS drv
XDPDN2 c_pdn2 pdn2 pdn2b VDDD VSS drv
XDPDN1 c_pdn1 pdn1 pdn1b VDDD VSS drv
XDPDN0 c_pdn0 pdn0 pdn0b VDDD VSS drv
XDPD   c_pd   pd   pdb   VDDD VSS drv
XDNM4  c_nm4  nm4  nm4b  VDDD VSS drv
XDNM1  c_nm1  nm1  nm1b  VDDD VSS drv
XDNM0  c_nm0  nm0  nm0b  VDDD VSS drv
XDNUP1 c_nup1 nup1 nup1b VDDD VSS drv
XDNUP0 c_nup0 nup0 nup0b VDDD VSS drv
XDNDN1 c_ndn1 ndn1 ndn1b VDDD VSS drv
XDNDN0 c_ndn0 ndn0 ndn0b VDDD VSS drv
XDND   c_nd   nd   ndb   VDDD VSS drv
XDSH1  c_sh1  sh1  sh1b  VDDD VSS drv
XDSH2X c_sh2x sh2x sh2xb VDDD VSS drv
XDSH3X c_sh3x sh3x sh3xb VDDD VSS drv
XDSH2S c_sh2s sh2s sh2sb VDDD VSS drv
XDSTO1 c_sto1 sto1 sto1b VDDD VSS drv
XDSTO2 c_sto2 sto2 sto2b VDDD VSS drv
XDSTO3 c_sto3 sto3 sto3b VDDD VSS drv
XDLR1  c_lr1  lr1  lr1b  VDDD VSS drv
XDLR2  c_lr2  lr2  lr2b  VDDD VSS drv
XDLR3  c_lr3  lr3  lr3b  VDDD VSS drv
XDRAEN c_raen raen raenb VDDD VSS drv
XDCCLK c_compclk cclk cclkb VDDD VSS drv
* ---- trim bits: static, no break-before-make needed
XIT4   c_t4   t4b   VDDD VSS trim_inv
XIT3   c_t3   t3b   VDDD VSS trim_inv
XIT2   c_t2   t2b   VDDD VSS trim_inv
XIT1   c_t1   t1b   VDDD VSS trim_inv
XIT0   c_t0   t0b   VDDD VSS trim_inv

* ---- CDAC, one side each: the P side holds VINP, the N side VINN
XCP VTP VINP VCM VREFP VREFN VCMT rst smp smpb pm4 pm4b pm3 pm3b pm2 pm2b pm1 pm1b pm0 pm0b
+ pup3 pup3b pup2 pup2b pup1 pup1b pup0 pup0b pdn3 pdn3b pdn2 pdn2b pdn1 pdn1b pdn0 pdn0b pd pdb VDDA VSS cdac
XCN VTN VINN VCM VREFP VREFN VCMT rst smp smpb nm4 nm4b pm3 pm3b pm2 pm2b nm1 nm1b nm0 nm0b
+ pdn3 pdn3b pdn2 pdn2b nup1 nup1b nup0 nup0b pup3 pup3b pup2 pup2b ndn1 ndn1b ndn0 ndn0b nd ndb VDDA VSS cdac

* ---- loop filter: Cr1, Cr2, Cr3 and their switches
XLC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
XLS VTP VTN rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 sh1 sh2x sh3x sh2s sto1 sto2 sto3 lr1 lr2 lr3
+ VCMT VDDA VSS lf_switch

* ---- residue amplifier: inputs on the top plates, outputs to the store switches
XRA VTP VTN rap ran tail VDDA VSS ra
XRT c_t4 t4b c_t3 t3b c_t2 t2b c_t1 t1b c_t0 t0b raen raenb vb tail VDDA VSS ra_trim
XRB vb VDDA VSS ra_bias

* ---- comparator: INP = VTN, INN = VTP, so COMP = 1 means vin > DAC (bit 1)
XCMP VTN VTP cclk COMP compb vb VDDC VSS comp
.ends nova_hush
