* converter test rig: supplies, reference, common mode, clock, reset, phi_t and pin loads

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

* clock, 200 MHz through 50 ohm, rising edges at 2.5 ns + k * 5 ns
vclk clk0 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk0 clk 50

* reset released two clock periods after the ramp, in a low clock phase, phi_t idle high
vrst rst0 0 pwl(0 0 {tramp} 0 31.1n 0 31.3n {vdd})
rrst rst0 rst_n 1k
vphi phi0 0 pwl(0 0 {tramp} {vdd})
rphi phi0 phi_t 1k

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
