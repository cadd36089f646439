* comp_steps: does the converter decks' step control resolve the comparator's decisions? (design review F4)
* The comparator and its clock driver as in the converter (drv from a 500 ps edge, the top plates on
* 23 pF), under the converter decks' options (gear, abstol 1e-10, chgtol 1e-13, cshunt 1e-16, 20 ns
* maximum step), at inputs of +-20, +-5, +-1 and +-0.2 mV around 0.26 V, once without and once with the
* step-control watch of benches/converter.inc (an ideal copy of o1 - o2 onto 100 pF; without it the
* watch capacitor is 1e-18 F, which holds no charge the control can see). A decision is right when, 100 ns
* into the evaluation, the side the input favours is above half the supply and the other below it
* (o2 high for INP > INN); anything else (the other side, or both latch nodes still near their balanced
* point) is counted. Figures: miss_bare = decisions not right without the watch, miss_watch = with it
* (of 8 each). The comparator's own input noise is about 0.2 mV rms (comp_char), so 0.2 mV is the
* smallest input asked to decide.
vdd vdd 0 {vdd}
vic inck 0 pwl(0 0 20n 0 20.5n {vdd} 142n {vdd} 142.5n 0)
xd inck cclk cclkb vdd 0 drv
xc vtn vtp cclk comp compb 0 vdd 0 comp
vp sp 0 0.26
vn sn 0 0.26
rp sp vtp 100
rn sn vtn 100
cp vtp 0 23p
cn vtn 0 23p
* the watch, as in benches/converter.inc (there on xdut.xcmp)
ewatch cmp_watch 0 xc.o1 xc.o2 1
cwatch cmp_watch 0 100p
.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.control
save v(xc.o1) v(xc.o2) v(vdd)
let dvs = vector(8)
let dvs[0] = 20m
let dvs[1] = -20m
let dvs[2] = 5m
let dvs[3] = -5m
let dvs[4] = 1m
let dvs[5] = -1m
let dvs[6] = 0.2m
let dvs[7] = -0.2m
let miss_bare = 0
let miss_watch = 0
let w = 0
while w < 2
  if w = 0
    alter cwatch 1e-18
  else
    alter cwatch 100p
  end
  let i = 0
  while i < 8
    let dv = dvs[i]
    let vpv = 0.26 - dv/2
    let vnv = 0.26 + dv/2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    tran 20n 130n 0 20n
    meas tran o1 find v(xc.o1) at=120n
    meas tran o2 find v(xc.o2) at=120n
    meas tran vv find v(vdd) at=120n
    let right = 0
    if dv > 0
      if o2 > vv/2
        if o1 < vv/2
          let right = 1
        end
      end
    else
      if o1 > vv/2
        if o2 < vv/2
          let right = 1
        end
      end
    end
    if right = 0
      if w = 0
        let miss_bare = miss_bare + 1
      else
        let miss_watch = miss_watch + 1
      end
    end
    let dvmv = 1e3*dv
    echo "input $&dvmv mV watch $&w: o1 $&o1 o2 $&o2"
    destroy all
    let i = i + 1
  end
  let w = w + 1
end
echo "miss_bare = $&miss_bare"
echo "miss_watch = $&miss_watch"
.endc
.end
