* noise_lowgain: noise figure of sugarmatch in low gain
.include ../spice/sugarmatch.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* low gain
Vlg lowgain_source 0 {vdd}
Rlg lowgain_source lowgain 1k

* The port resistors are noiseless, and the source's own 290 K noise is added
* below, so that NF is referred to T0 at every corner temperature.
Vs source 0 dc 0 ac 1
Rs source rfin 50 noisy=0
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) Vs lin 41 2.2e9 2.6e9
setplot noise1

* F = 1 + (input-referred noise of the LNA) / (noise of 50 ohm at 290 K)
let source_psd = 4*1.380649e-23*290*50
let noise_factor = 1 + inoise_spectrum^2/source_psd
let nf = 10*log10(noise_factor)
wrdata nf.txt nf

* 2.40 and 2.44 GHz are the 21st and 25th points of the 10 MHz grid
let f_2400 = real(frequency[20])/1e9
let nf_2400 = nf[20]
let f_2440 = real(frequency[24])/1e9
let nf_2440 = nf[24]
echo "nf_freq_ghz = $&f_2400"
echo "nf_db = $&nf_2400"
echo "nf_2440_freq_ghz = $&f_2440"
echo "nf_2440_db = $&nf_2440"

* Split the added noise at 2.4 GHz by device and source, for the share of
* the kit's 1/f noise (tcl/noise_share.tcl). The per-device vectors land in
* the third plot, the spectral one of this second run.
noise v(rfout) Vs lin 1 2.4e9 2.4e9 1
setplot noise3
print all > summary.txt
.endc
.end
