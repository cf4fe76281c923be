intrip top-plate capacitance outside the array

* Both switches are open, as at the sampling instant, with the top plate and cin at VCM.
* The wire estimate is the one in cdac_array, whose units are left out here. cin is held
* at VCM through 1 Gohm, because the reset switch leaves it there at the sampling edge
* and a floating cin would sit wherever leakage takes it.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vsample sample0 0 0
rsample sample0 sample 1k
vjoin join0 0 0
rjoin join0 join 1k
vin in0 0 {vcm}
rin in0 vin 50
rbias top bias 1g
vbias bias 0 {vcm}
iprobe 0 top dc 0 ac 1
xswitch vin top sample vdd 0 bootstrap_switch
xinput top cin sample join vcm vdd 0 comp_input
ccin cin 0 70f
rcinbias cin bias 1g
clead top 0 1.75f

.control
ac lin 1 1meg 1meg
let farads = 1 / (2 * pi * 1e6 * mag(v(top)))
let top_ff = farads * 1e15
echo "top_parasitic_ff = $&top_ff"
.endc

.end
