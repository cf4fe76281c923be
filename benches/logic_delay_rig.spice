* logic delay rig: clock, reset, q and the DAC drivers as the pins' load

VDD vdd 0 {vdd}
VREF vref 0 {vref}

* clock through 50 ohm, falling edges at k * 5 ns
VCLK clk0 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clk0 clk 50

* reset released in a low phase, so the rising edge at 7.5 ns starts T0, q held high, phi_t idle
VRST rst0 0 pwl(0 0 6.1n 0 6.3n {vdd})
RRST rst0 rst_n 1k
VQ q0 0 {vdd}
RQ q0 q 1k
VPHI phi0 0 {vdd}
RPHI phi0 phi_t 1k

XCTL clk rst_n q phi_t sample_en comp_en park park_b t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0
+ dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_ctrl

* DAC drivers and arrays, as in the converter
XDRP dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd 0 cdac_driver
XDRN dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 cdac_driver
XARP topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac_array
XARN topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac_array
RTOPP topp vcm0 10k
RTOPN topn vcm0 10k
VCM vcm0 0 {vcm}

* enable pins loaded as by clock_gen
CSE sample_en 0 5f
CCE comp_en 0 5f

.csparam half = {vdd/2}

.control
set num_threads=1
save v(clk) v(sample_en) v(p8) v(p7) v(t7) v(t6) v(dc8) v(dcb8) v(dc7) v(dcb7) v(park) v(park_b)
tran 20p 71n

* falling edges at 20 ns and 25 ns take bits 8 and 7, the rising edge at 67.5 ns parks
* the DAC for the next frame, and the rising edge at 17.5 ns drops sample_en
meas tran t_fall1 when v(clk)=$&half fall=1 td=19n
meas tran t_fall2 when v(clk)=$&half fall=1 td=24n
meas tran t_park when v(clk)=$&half rise=1 td=67n
meas tran t_rise when v(clk)=$&half rise=1 td=17n
meas tran t_p8 when v(p8)=$&half fall=1 td=19n
meas tran t_t7 when v(t7)=$&half rise=1 td=19n
meas tran t_d8 when v(dc8)=$&half rise=1 td=19n
meas tran t_db8 when v(dcb8)=$&half fall=1 td=19n
meas tran t_p7 when v(p7)=$&half fall=1 td=24n
meas tran t_t6 when v(t6)=$&half rise=1 td=24n
meas tran t_d7 when v(dc7)=$&half rise=1 td=24n
meas tran t_db7 when v(dcb7)=$&half fall=1 td=24n
meas tran t_pk when v(park)=$&half rise=1 td=67n
meas tran t_pkb when v(park_b)=$&half fall=1 td=67n
meas tran t_en when v(sample_en)=$&half fall=1 td=17n
let d = vector(10)
let d[0] = t_p8 - t_fall1
let d[1] = t_t7 - t_fall1
let d[2] = t_d8 - t_fall1
let d[3] = t_db8 - t_fall1
let d[4] = t_p7 - t_fall2
let d[5] = t_t6 - t_fall2
let d[6] = t_d7 - t_fall2
let d[7] = t_db7 - t_fall2
let d[8] = t_pk - t_park
let d[9] = t_pkb - t_park
let dmax = vecmax(d) * 1e9
let dmin = vecmin(d) * 1e9
let en = (t_en - t_rise) * 1e9
let dp = d * 1e9
print dp
if dmin gt 0 and dmax lt 5 and en gt 0 and en lt 5
  echo "dac_delay_ns = $&dmax"
  echo "dac_delay_min_ns = $&dmin"
  echo "enable_delay_ns = $&en"
else
  echo "logic_delay: a DAC or enable edge is missing"
end
.endc
