intrip power: near-Nyquist sine at 16.7 MS/s with the logic as kit cells

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/build/sar_ctrl_gates.spice

* supply ramp, 0.2 ohm of package and 100 pF of on-chip decoupling
.param tramp=20n
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 0.2
cdec vdd 0 100p

* reference: 1 ohm to 10 nF on the board, 0.5 ohm of bond wire
vref0 ref0 0 pwl(0 0 {tramp} {vref})
rref0 ref0 refb 1
cref refb 0 10n
rref refb vref 0.5

* common mode
vcm0 cm0 0 pwl(0 0 {tramp} {vcm})
rcm0 cm0 cmb 10
ccm cmb 0 1n
rcm cmb vcm 5

* clock, 200 MHz through 50 ohm
vclk clk0 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk0 clk 50

* reset released on a falling clock edge after the ramp, phi_t idle high
vrst rst0 0 pwl(0 0 {tramp} 0 36.1n 0 36.3n {vdd})
rrst rst0 rst_n 1k
vphi phi0 0 pwl(0 0 {tramp} {vdd})
rphi phi0 phi_t 1k

* -1 dBFS sine at 31/64 of the sample rate, 50 ohm per side
.param fin={31/64/60n} amp={0.891*vref/2}
vinp0 inp0 0 sin({vcm} {amp} {fin})
vinn0 inn0 0 sin({vcm} {-amp} {fin})
rinp inp0 vinp 50
rinn inn0 vinn 50

* The transistor-level logic makes this the longest run. reltol=1e-3 halves its time and
* moved the total by 1.5 % against 1e-4 in a hand-run comparison at tt.
.option reltol=1e-3

xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc

* output pins, 10 fF each
cc9 c9 0 10f
cc8 c8 0 10f
cc7 c7 0 10f
cc6 c6 0 10f
cc5 c5 0 10f
cc4 c4 0 10f
cc3 c3 0 10f
cc2 c2 0 10f
cc1 c1 0 10f
cc0 c0 0 10f
cvalid valid 0 10f

.control
save v(sup) v(vdd) v(refb) v(vref) v(valid)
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
.endc

.end
