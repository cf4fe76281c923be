intrip power: near-Nyquist sine at 16.7 MS/s with the routed logic on kit cells

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/build/flow/sar_ctrl_routed.spice
.include $ROOT/benches/converter_rig.spice

* -1 dBFS sine at 31/64 of the sample rate, 50 ohm per side
.param fin={31/64/60n} amp={0.891*vref/2}
vinp0 inp0 0 sin({vcm} {amp} {fin})
vinn0 inn0 0 sin({vcm} {-amp} {fin})
rinp inp0 vinp 50
rinn inn0 vinn 50

* The transistor-level logic makes this the longest run. reltol=1e-3 halves its time and
* moved the total by 1.5 % against 1e-4 in a hand-run comparison at tt.
.option reltol=1e-3

* Nodes that only leakage holds (between off devices in the cells' stacks) fall
* below ngspice's default pivot threshold at slow_cold, and the ordering chosen
* around them multiplies the matrix fill-in. A lower pivtol keeps the ordering
* of the other corners (design note on kit cell speed at slow_cold).
.option pivtol=1e-20

xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc

.control
set num_threads=1
save v(sup) v(vdd) v(refb) v(vref) v(valid) v(xadc.sample) v(xadc.topp) v(xadc.topn)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20p 335n 0 100p

* the logic must have run: the fourth valid pulse comes 1.3 ns after 272.5 ns
meas tran t_valid4 when v(valid)=0.5 rise=4
let valid_fourth = t_valid4 * 1e9
echo "valid_fourth_rise_ns = $&valid_fourth"

* pin currents over four conversions after the discarded first one
let ivdd = (v(sup) - v(vdd)) / 0.2
let iref = (v(refb) - v(vref)) / 0.5
meas tran ivdd_avg avg ivdd from=92.5n to=332.5n
meas tran iref_avg avg iref from=92.5n to=332.5n
meas tran vdd_pin avg v(vdd) from=92.5n to=332.5n
meas tran vref_pin avg v(vref) from=92.5n to=332.5n
let vdd_uw = ivdd_avg * vdd_pin * 1e6
let vref_uw = iref_avg * vref_pin * 1e6
let total_uw = vdd_uw + vref_uw
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total_uw"

* the codes must match the sine as sampled on the top plates, 0.3 ns after the sampling edge
let half = vdd_pin / 2
foreach k 1 2 3 4
  meas tran tsample when v(xadc.sample)=$&half fall=$k td=37n
  meas tran tvalid when v(valid)=$&half rise=$k
  let tread = tvalid + 1n
  let thold = tsample + 0.3n
  meas tran vp find v(xadc.topp) at=$&thold
  meas tran vn find v(xadc.topn) at=$&thold
  let code = 0
  let weight = 512
  foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    meas tran level find v($bit) at=$&tread
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let vd_mv = (vp - vn) * 1000
  echo "conversion $k vd_mv = $&vd_mv code = $&code"
end
.endc

.include $ROOT/benches/stress_converter.spice

.end
