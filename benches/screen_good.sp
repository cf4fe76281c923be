* screen_good: defect-free output latch through the phi_t pulse

* supply
VDD vdd 0 {vdd}

* comparator outputs, reset low, one decision each, 1 kohm source and 30 ps edges
VOP op 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0)
VON on 0 pwl(0 0 21n 0 21.03n {vdd} 23n {vdd} 23.03n 0)
ROP op outp 1k
RON on outn 1k

* tester pin, low from 10 to 15 ns and from 30 to 35 ns, 1 kohm and 0.2 ns edges
VPH ph 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 15n 0 15.2n {vdd} 30n {vdd} 30.2n 0 35n 0 35.2n {vdd})
RPH ph phi_t 1k

* latch under test, q loaded by a kit buffer and its route
XDUT outp outn phi_t q qb vdd 0 comp_outlatch
XLOAD sar_in q vdd 0 sg13g2_buf_1
CQ q 0 2f

.control
set num_threads=1
tran 10p 40n

* preset every result so that a failed measure is seen
let supply = -10
let q_written1 = -10
let q_min1 = -10
let q_sampled1 = -10
let q_written0 = -10
let q_max0 = -10
let q_sampled0 = -10

* check each write, then q through the pulse and at the sampling edge
meas tran supply find v(vdd) at=9n
meas tran q_written1 find v(q) at=9n
meas tran q_min1 min v(q) from=10n to=17.8n
meas tran q_sampled1 find v(q) at=17.8n
meas tran q_written0 find v(q) at=29n
meas tran q_max0 max v(q) from=30n to=37.8n
meas tran q_sampled0 find v(q) at=37.8n

let measured = supply gt -5 and q_written1 gt -5 and q_min1 gt -5 and q_sampled1 gt -5
let measured = measured and q_written0 gt -5 and q_max0 gt -5 and q_sampled0 gt -5
if measured
  let high = supply * 0.8
  let low = supply * 0.2
  let mid = supply * 0.5
  let held_result = 0
  if q_written1 gt high and q_min1 gt mid and q_sampled1 gt high and q_written0 lt low and q_max0 lt mid and q_sampled0 lt low
    let held_result = 1
  end
  echo "screen_good: q $&q_written1 $&q_min1 $&q_sampled1 then $&q_written0 $&q_max0 $&q_sampled0 V"
  echo "held = $&held_result"
else
  echo "screen_good: a measure failed, no figure"
end

* take the largest voltage across the held node and every screen device
* The pairs are the held node against both rails, then gate to source and gate to drain of
* the control inverter, the sampler, both switches, MTP and MTN. Inner nets go by name,
* because extraction renumbers the devices.
let stress_max_v = -10
foreach pair v(xdut.state) v(vdd)-v(xdut.state) v(phi_t)-v(vdd) v(phi_t) v(phi_t)-v(xdut.phi_tb) v(xdut.phi_tb) v(phi_t)-v(xdut.state) v(phi_t)-v(qb) v(xdut.phi_tb)-v(xdut.state) v(xdut.phi_tb)-v(qb) v(xdut.state)-v(xdut.nq) v(xdut.state)-v(xdut.mp) v(xdut.state)-v(xdut.mn) v(phi_t)-v(xdut.mp) v(xdut.phi_tb)-v(xdut.mn)
  let stress = vecmax(abs($pair))
  if stress gt stress_max_v
    let stress_max_v = stress
    set stress_pair = $pair
  end
end
echo "screen_good: largest stress across $stress_pair"
echo "stress_max_v = $&stress_max_v"
.endc

.end
