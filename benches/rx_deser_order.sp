* rx_data bit order: PRBS7 through both slicers into the deserialiser

.param vlow={vdd_tx/2-0.4} vhigh={vdd_tx/2+0.4}

vsup VDD 0 {vdd}

* PRBS7 (x^7+x^6+1, seed all ones), 2 Gb/s, 40 ps edges. Line bit 2k is centred
* on ck_s rising edge k (0.2 ns + k ns) and line bit 2k+1 on the ckb_s edge after it.
vdata datasrc 0 pwl(
+ 0 {vhigh} 3.43n {vhigh} 3.47n {vlow} 6.43n {vlow} 6.47n {vhigh}
+ 6.93n {vhigh} 6.97n {vlow} 9.43n {vlow} 9.47n {vhigh} 10.43n {vhigh} 10.47n {vlow}
+ 12.43n {vlow} 12.47n {vhigh} 12.93n {vhigh} 12.97n {vlow} 13.43n {vlow} 13.47n {vhigh}
+ 13.93n {vhigh} 13.97n {vlow} 15.43n {vlow} 15.47n {vhigh} 17.43n {vhigh} 17.47n {vlow}
+ 18.43n {vlow} 18.47n {vhigh} 18.93n {vhigh} 18.97n {vlow} 20.43n {vlow} 20.47n {vhigh}
+ 20.93n {vhigh} 20.97n {vlow} 21.43n {vlow} 21.47n {vhigh} 22.43n {vhigh} 22.47n {vlow}
+ 23.43n {vlow} 23.47n {vhigh} 24.93n {vhigh} 24.97n {vlow} 25.43n {vlow} 25.47n {vhigh}
+ 25.93n {vhigh} 25.97n {vlow} 26.43n {vlow} 26.47n {vhigh} 26.93n {vhigh} 26.97n {vlow}
+ 27.93n {vlow} 27.97n {vhigh} 30.43n {vhigh} 30.47n {vlow} 30.93n {vlow} 30.97n {vhigh}
+ 31.43n {vhigh} 31.47n {vlow} 33.43n {vlow} 33.47n {vhigh} 34.93n {vhigh} 34.97n {vlow}
+ )
rdata datasrc inp 50
cpad inp 0 200f

* complementary lane clocks
vck cksrc 0 pulse(0 {vdd} 0.185n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.185n 30p 30p 470p 1n)
rck cksrc ck_s 150
rckb ckbsrc ckb_s 150

* register inputs: tap code 8, reset released between clock edges
vtap3 tap3 0 {vdd}
vtap2 tap2 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
vrst rstsrc 0 pwl(0 0 2.43n 0 2.47n {vdd})
rrst rstsrc rstb 1k

xdut inp ck_s ckb_s tap0 tap1 tap2 tap3 rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD 0 rx_data

* gearbox inputs
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cwck wck 0 10f

.include spice/rx_data.spice

.control
set num_threads=1
tran 5p 37.3n

* one word at each wck rising edge, q0 first, checked against the pattern. The word
* at a wck edge just after ck_s edge m starts with r(m - 8), line bit 2(m - 8).
* Words before ck_s edge 16 are left out, as the dividers leave reset at 2.45 ns.
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let halfrail = v(VDD)[0] / 2
let word_errors = 0
let words = 0
let edge = 1
while edge < 9
  meas tran twck when v(wck)=$&halfrail rise=$&edge
  let first = 2 * (floor((twck - 0.2e-9) / 1e-9 + 0.5) - 8)
  set word = ( )
  let place = 0
  while place < 8
    meas tran qbit find v(q$&place) at=$&twck
    let level = qbit gt halfrail
    set word = ( $word $&level )
    if first ge 16
      let expected = prbs[first + place]
      let word_errors = word_errors + (level ne expected)
    end
    let place = place + 1
  end
  if first ge 16
    let words = words + 1
  end
  let wck_ns = twck * 1e9
  echo "wck rising at $&wck_ns ns, q0 to q7: $word"
  let edge = edge + 1
end
echo "words_checked = $&words"
echo "word_errors = $&word_errors"

* everything on VDD: ladder, slicers, deserialiser and its dividers
meas tran isup avg i(vsup) from=13.2n to=37.2n
let energy_pj_bit = -isup * v(VDD)[0] * 0.5e-9 * 1e12
echo "energy_pj_bit = $&energy_pj_bit"

* kickback of both slicers on the ladder's vref
meas tran vrefmax max v(xdut.vref) from=13.2n to=37.2n
meas tran vrefmin min v(xdut.vref) from=13.2n to=37.2n
let kickback_mv = 1000 * (vrefmax - vrefmin)
echo "kickback_mv = $&kickback_mv"

* the lane clocks' own share, charged by the clock buffer
let clock_power = -(v(cksrc) * i(vck) + v(ckbsrc) * i(vckb))
meas tran pclock avg clock_power from=13.2n to=37.2n
let clock_pj_bit = pclock * 0.5e-9 * 1e12
echo "clock_pj_bit = $&clock_pj_bit"
.endc
.end
