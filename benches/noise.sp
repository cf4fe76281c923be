* comparator input-referred noise estimate

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise is estimated from .noise. One copy of the
* preamplifier is clocked in a transient to find its integration time T, from
* the clkc edge until the mean of dip and din falls to vdd/2. A second copy is
* held in evaluation (clk high, dip and din fed at 0.75 vdd through 1 H chokes,
* open at the frequencies that count), and its input-referred spectrum is
* weighted by the integrate-and-dump response sinc^2(pi f T) and integrated.
* The latch's own noise, divided by the preamplifier gain, is not included.
* Bench resistors are noiseless, so the source network's noise is not counted.

* apply the supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock one copy to find T
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clk 100 noisy=0
VCLKB clkbsrc 0 PULSE({vdd} 0 0.5n 50p 50p 2.45n 5n)
RCLKB clkbsrc clkb 100 noisy=0
VINP srcp 0 {vcm}
RSRCP srcp topp 10k noisy=0
CTOPP topp 0 2.1p
RJOINP topp inp 1.3k noisy=0
VINN srcn 0 {vcm}
RSRCN srcn topn 10k noisy=0
CTOPN topn 0 2.1p
RJOINN topn inn 1.3k noisy=0
XPRE inp inn clk dip din vdd vss comp_preamp
XLATCH dip din clkb outp outn vdd vss comp_latch
CWDP dip 0 2f
CWDN din 0 2f

* hold the other copy in evaluation, driven at the top plates, which 2.1 pF makes an AC ground
VHOLD hold 0 {vdd}
VHOLDB holdb 0 0
VNOISEP ntopp 0 {vcm} ac 1
RNJOINP ntopp ninp 1.3k noisy=0
VNOISEN ntopn 0 {vcm}
RNJOINN ntopn ninn 1.3k noisy=0
XNPRE ninp ninn hold ndip ndin vdd vss comp_preamp
XNLATCH ndip ndin holdb noutp noutn vdd vss comp_latch
CNWDP ndip 0 2f
CNWDN ndin 0 2f
VFEED feed 0 {0.75*vdd}
LFEEDP feed ndip 1
LFEEDN feed ndin 1

.csparam half = {vdd/2}

.control
* find the integration time
tran 2p 2n
meas tran t_edge when v(clk)=$&half rise=1
let common = (v(dip) + v(din))/2
meas tran t_fall when common=$&half fall=1
let t_int = t_fall - t_edge
set t_value = "$&t_int"
echo "noise: integration time $t_value s"
setplot const
destroy all
let t_valid = $t_value

* weight the input-referred spectrum and integrate it
noise v(ndip,ndin) VNOISEP dec 40 1meg 200g
setplot noise1
let f = real(frequency)
let sinc = sin(pi*f*$t_value)/(pi*f*$t_value)
let density = real(inoise_spectrum)^2 * sinc^2
let n = length(f)
let lower = density[0,n-2]
let upper = density[1,n-1]
let width = f[1,n-1] - f[0,n-2]
let variance = mean((lower + upper)/2*width)*(n-1)
let f_probe = f[121]
let gain_probe = real(onoise_spectrum[121])/real(inoise_spectrum[121])
echo "noise: differential gain $&gain_probe at $&f_probe Hz"
if t_valid gt 0 and variance gt 0
  let rms = sqrt(variance)*1e3
  echo "input_noise_mv = $&rms"
end
.endc

.end
