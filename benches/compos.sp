* compos: comparator input-referred offset, found by a binary search inside one run
* INN = 0.3 V (VCMT), INP = 0.3 V + v. Each step: one reset (20 ns) and one evaluation (60 ns) from an
* operating point; OUTP read at the end. OUTP = 1 means v is above the offset. 14 halvings of +-20 mV
* leave 2.4 uV. offset_mv = V(INP) - V(INN) at which OUTP flips (signed).
vdd vdd 0 {vdd}
vinn inn 0 0.3
vinp inp 0 0.3
vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 200n 400n)
vvb vb 0 0
xc inp inn clk outp outn vb vdd 0 comp
* start every step from a resolved SR latch, not its metastable operating point
.nodeset v(outp)=0 v(outn)=1
.options method=gear reltol=1e-4
.control
save v(outp) v(vdd)
let lo = -20m
let hi = 20m
let i = 0
while i < 14
  let mid = (lo + hi)/2
  let vp = 0.3 + mid
  alter vinp dc = $&vp
  tran 0.1n 80n
  meas tran vo find v(outp) at=79.5n
  meas tran vv find v(vdd) at=79.5n
  if vo > vv/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let i = i + 1
end
let offset_mv = 1e3*(lo + hi)/2
echo "offset_mv = $&offset_mv"
.endc
.end
