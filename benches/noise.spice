* noise: noise figure of sugarmatch at 2.4 GHz
.include ../spice/sugarmatch.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* high gain
Vlg lowgain_source 0 0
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

* 2.4 GHz is the 21st point of the 10 MHz grid
let f_2400 = real(frequency[20])/1e9
let nf_2400 = nf[20]
echo "nf_freq_ghz = $&f_2400"
echo "nf_db = $&nf_2400"

* Split the added noise at 2.4 GHz by device and source, for the share of
* the kit's 1/f noise (tcl/noise_share.tcl). The per-device vectors land in
* the third plot, the spectral one of this second run.
noise v(rfout) Vs lin 1 2.4e9 2.4e9 1
setplot noise3
print all > summary.txt
.endc
.end
