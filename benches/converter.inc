* nova-hush converter for the benches: the analog core (cells/nova_hush.spice) with the controller
* (rtl/ctrl.sv through rtl/ctrl_cosim.sv, built by `make build` into build/cosim/ctrl_cosim.so) in d_cosim.
* A deck that includes this gives the sources: vdda vddc vddd vrefp vcm vcmt vinp vinn, and the logic
* inputs clk rstn test1 test0 trim4..trim0 (0 / vdd). It reads back, at 0 / 1 V: dout4..dout0, dvalid,
* caldone, calfail, and the analog nets vtp vtn comp and the c_* controls.
.include cells/nova_hush.spice

XDUT vinp vinn vrefp 0 vcm vcmt vdda vddc vddd 0
+ c_rst c_smp c_pm4 c_pm3 c_pm2 c_pm1 c_pm0 c_pup3 c_pup2 c_pup1 c_pup0 c_pdn3 c_pdn2 c_pdn1 c_pdn0 c_pd
+ c_nm4 c_nm3 c_nm2 c_nm1 c_nm0 c_nup3 c_nup2 c_nup1 c_nup0 c_ndn3 c_ndn2 c_ndn1 c_ndn0 c_nd
+ c_sh1 c_sh2x c_sh3x c_sh2s c_sto1 c_sto2 c_sto3 c_lr1 c_lr2 c_lr3 c_raen c_compclk
+ c_t4 c_t3 c_t2 c_t1 c_t0 comp vtp vtn nova_hush

* Step control on the comparator's decisions (design review F4; docs/design-notes.md). The decks' charge
* tolerance (chgtol 1e-13, set for the picofarad arrays) is about a hundred times the charge on the
* comparator's latch nodes (about 0.1 pF), so truncation error never limited the step there: gear stepped
* 1 to 1.5 ns through a regeneration whose time constant at the latch's balanced point is about 0.35 ns,
* damped the growing mode, held the latch at that point (no decision or the wrong one for inputs under
* about 5 mV at tt, 20 mV at ff_hot, on the comparator alone) and, when it left, could not converge
* ("timestep too small"). An ideal E source copies the latch's differential voltage o1 - o2 onto a
* 100 pF capacitor of the deck's own, which puts it under the step control from about 1 mV up. It loads
* no node of the converter and draws nothing from its supplies. Comparator alone: decisions right down to
* 0.2 mV at tt, ss_cold and ff_hot; converter: about 28 % more time points.
EWATCH cmp_watch 0 xdut.xcmp.o1 xdut.xcmp.o2 1
CWATCH cmp_watch 0 100p

* the comparator's output latch starts resolved (COMP = 0; its other side follows): left free, the
* operating point of a symmetric latch lands on its metastable point (0.58 V at tt, by the bridge threshold)
.ic v(comp)=0

* logic into the controller: threshold at half the supply
AIN [clk rstn test1 test0 trim4 trim3 trim2 trim1 trim0 comp]
+   [d_clk d_rstn d_test1 d_test0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_comp] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the controller; in_v and out_v list their nets MSB first (docs/interfaces.md)
ACTRL [d_clk d_rstn d_test1 d_test0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_comp]
+ [d_rst d_smp d_pm4 d_pm3 d_pm2 d_pm1 d_pm0 d_pup3 d_pup2 d_pup1 d_pup0 d_pdn3 d_pdn2 d_pdn1 d_pdn0 d_pd
+  d_nm4 d_nm3 d_nm2 d_nm1 d_nm0 d_nup3 d_nup2 d_nup1 d_nup0 d_ndn3 d_ndn2 d_ndn1 d_ndn0 d_nd
+  d_sh1 d_sh2x d_sh3x d_sh2s d_sto1 d_sto2 d_sto3 d_lr1 d_lr2 d_lr3 d_raen d_compclk
+  d_t4 d_t3 d_t2 d_t1 d_t0 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_caldone d_calfail] ctrl_model
* output delay 100 ps: 0 is below the model's limit of 1 ps, and with it the transient stopped ("timestep too
* small", step 2.5e-20 s) at the same instant in repeated runs; 100 ps runs through
.model ctrl_model d_cosim(simulation="$ROOT/build/cosim/ctrl_cosim.so" delay=100p)

* controls out to the drivers' inputs, 500 ps edges (the drivers set the real timing). The bridge
* gives 0 / 1 and each level is scaled by VDDD, on which the controller's output stage sits, so the
* controls follow the supply while it ramps: held at the final VDD they drove the drivers' gates up
* to 0.5 V past their own ramping supply, which no real circuit does, and one cal run at ss_cold
* stopped there with "timestep too small" (docs/design-notes.md)
AOUT [d_rst d_smp d_pm4 d_pm3 d_pm2 d_pm1 d_pm0 d_pup3 d_pup2 d_pup1 d_pup0 d_pdn3 d_pdn2 d_pdn1 d_pdn0 d_pd
+  d_nm4 d_nm3 d_nm2 d_nm1 d_nm0 d_nup3 d_nup2 d_nup1 d_nup0 d_ndn3 d_ndn2 d_ndn1 d_ndn0 d_nd
+  d_sh1 d_sh2x d_sh3x d_sh2s d_sto1 d_sto2 d_sto3 d_lr1 d_lr2 d_lr3 d_raen d_compclk
+  d_t4 d_t3 d_t2 d_t1 d_t0]
+ [l_rst l_smp l_pm4 l_pm3 l_pm2 l_pm1 l_pm0 l_pup3 l_pup2 l_pup1 l_pup0 l_pdn3 l_pdn2 l_pdn1 l_pdn0 l_pd
+  l_nm4 l_nm3 l_nm2 l_nm1 l_nm0 l_nup3 l_nup2 l_nup1 l_nup0 l_ndn3 l_ndn2 l_ndn1 l_ndn0 l_nd
+  l_sh1 l_sh2x l_sh3x l_sh2s l_sto1 l_sto2 l_sto3 l_lr1 l_lr2 l_lr3 l_raen l_compclk
+  l_t4 l_t3 l_t2 l_t1 l_t0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=500p t_fall=500p)
Bc_rst      c_rst      0  v = v(l_rst)*v(vddd)
Bc_smp      c_smp      0  v = v(l_smp)*v(vddd)
Bc_pm4      c_pm4      0  v = v(l_pm4)*v(vddd)
Bc_pm3      c_pm3      0  v = v(l_pm3)*v(vddd)
Bc_pm2      c_pm2      0  v = v(l_pm2)*v(vddd)
Bc_pm1      c_pm1      0  v = v(l_pm1)*v(vddd)
Bc_pm0      c_pm0      0  v = v(l_pm0)*v(vddd)
Bc_pup3     c_pup3     0  v = v(l_pup3)*v(vddd)
Bc_pup2     c_pup2     0  v = v(l_pup2)*v(vddd)
Bc_pup1     c_pup1     0  v = v(l_pup1)*v(vddd)
Bc_pup0     c_pup0     0  v = v(l_pup0)*v(vddd)
Bc_pdn3     c_pdn3     0  v = v(l_pdn3)*v(vddd)
Bc_pdn2     c_pdn2     0  v = v(l_pdn2)*v(vddd)
Bc_pdn1     c_pdn1     0  v = v(l_pdn1)*v(vddd)
Bc_pdn0     c_pdn0     0  v = v(l_pdn0)*v(vddd)
Bc_pd       c_pd       0  v = v(l_pd)*v(vddd)
Bc_nm4      c_nm4      0  v = v(l_nm4)*v(vddd)
Bc_nm3      c_nm3      0  v = v(l_nm3)*v(vddd)
Bc_nm2      c_nm2      0  v = v(l_nm2)*v(vddd)
Bc_nm1      c_nm1      0  v = v(l_nm1)*v(vddd)
Bc_nm0      c_nm0      0  v = v(l_nm0)*v(vddd)
Bc_nup3     c_nup3     0  v = v(l_nup3)*v(vddd)
Bc_nup2     c_nup2     0  v = v(l_nup2)*v(vddd)
Bc_nup1     c_nup1     0  v = v(l_nup1)*v(vddd)
Bc_nup0     c_nup0     0  v = v(l_nup0)*v(vddd)
Bc_ndn3     c_ndn3     0  v = v(l_ndn3)*v(vddd)
Bc_ndn2     c_ndn2     0  v = v(l_ndn2)*v(vddd)
Bc_ndn1     c_ndn1     0  v = v(l_ndn1)*v(vddd)
Bc_ndn0     c_ndn0     0  v = v(l_ndn0)*v(vddd)
Bc_nd       c_nd       0  v = v(l_nd)*v(vddd)
Bc_sh1      c_sh1      0  v = v(l_sh1)*v(vddd)
Bc_sh2x     c_sh2x     0  v = v(l_sh2x)*v(vddd)
Bc_sh3x     c_sh3x     0  v = v(l_sh3x)*v(vddd)
Bc_sh2s     c_sh2s     0  v = v(l_sh2s)*v(vddd)
Bc_sto1     c_sto1     0  v = v(l_sto1)*v(vddd)
Bc_sto2     c_sto2     0  v = v(l_sto2)*v(vddd)
Bc_sto3     c_sto3     0  v = v(l_sto3)*v(vddd)
Bc_lr1      c_lr1      0  v = v(l_lr1)*v(vddd)
Bc_lr2      c_lr2      0  v = v(l_lr2)*v(vddd)
Bc_lr3      c_lr3      0  v = v(l_lr3)*v(vddd)
Bc_raen     c_raen     0  v = v(l_raen)*v(vddd)
Bc_compclk  c_compclk  0  v = v(l_compclk)*v(vddd)
Bc_t4       c_t4       0  v = v(l_t4)*v(vddd)
Bc_t3       c_t3       0  v = v(l_t3)*v(vddd)
Bc_t2       c_t2       0  v = v(l_t2)*v(vddd)
Bc_t1       c_t1       0  v = v(l_t1)*v(vddd)
Bc_t0       c_t0       0  v = v(l_t0)*v(vddd)

* the digital outputs, read back as 0 / 1 V
AWORD [d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_caldone d_calfail]
+ [dout4 dout3 dout2 dout1 dout0 dvalid caldone calfail] bridge_read
.model bridge_read dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=500p t_fall=500p)
