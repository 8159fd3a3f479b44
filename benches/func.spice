* func: power-up, enable, a 2.44 GHz tone and the gain step through sugarmatch
.include ../spice/sugarmatch.spice

* Supply ramps in 10 us, EN rises 0.5 us after it, and the -30 dBm tone
* starts 1.1 us after EN by its source delay. High gain is read over cycles
* 20 to 40 of the tone. LOWGAIN then rises as that read ends, is held for
* t_hold, and falls for another t_hold.
.param t_ramp=10u t_en=10.5u t_edge=1n
.param f_tone=2.44e9 t_tone=11.6u cycles=40 cycles_read=20
.param p_dbm=-30
.param v_emf={2*sqrt(2*50*1e-3*10**(p_dbm/10))}
.param t_step=5p
.param t_high={t_tone + cycles/f_tone} t_read={t_tone + (cycles - cycles_read)/f_tone}
.param t_hold=300n t_low={t_high + t_hold} t_stop={t_low + t_hold}
.csparam f_tone={f_tone} t_tone={t_tone} t_step={t_step} t_high={t_high} t_read={t_read} t_stop={t_stop}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
Ren en_source en 1k

* gain step
Vlg lowgain_source 0 pwl(0 0 {t_high} 0 {t_high+t_edge} {vdd} {t_low} {vdd} {t_low+t_edge} 0)
Rlg lowgain_source lowgain 1k

* 50 ohm source and load
Vs source 0 dc 0 sin(0 {v_emf} {f_tone} {t_tone})
Rs source rfin 50
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50

* Step guide: the edges of this unloaded pulse train cap the time step at
* 1/64 of the tone period over the high-gain cycles. A global maximum step
* would hold the 10 us ramp to the same step and take a hundred times longer.
Vguide guide 0 pulse(0 1 {t_tone} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {1/(16*f_tone)} {16*cycles})
Rguide guide 0 1k

* The holds take 1/32 of the period, which halves the run on the extracted
* core and moves the low-gain reading by 0.02 dB and the switching times by
* under 0.01 ns against 1/64 at tt.
Vhold hold 0 pulse(0 1 {t_high} {0.25/(8*f_tone)} {0.25/(8*f_tone)} {0.25/(8*f_tone)} {1/(8*f_tone)})
Rhold hold 0 1k

.control
set num_threads=1
* only what is read is kept: every node of the extracted core would take
* about 2 GB over the holds and double the run time
save rfout source lowgain vdd xdut.xcore.vcas
tran $&t_step $&t_stop $&t_read 20n

* waveforms for tcl/gain_switch.tcl, with the tone's cycle count as a column
let cycle = (time - t_tone)*f_tone
let vcas = v(xdut.xcore.vcas)
set wr_singlescale
set wr_vecnames
wrdata envelope.txt cycle rfout source lowgain vcas vdd

linearize v(rfout) v(source)

* High-gain read over cycles 20 to 40. The window ends on t_high as $& rounds
* it (11.6164 us), where the high-gain read has always ended, so that gain_db
* keeps its locked value.
let w = 2*pi*f_tone
let read_end = $&t_high
let window = time lt (read_end + t_step/2)
let out_cos = 2*mean(v(rfout)*cos(w*time)*window)/mean(window)
let out_sin = 2*mean(v(rfout)*sin(w*time)*window)/mean(window)
let emf_cos = 2*mean(v(source)*cos(w*time)*window)/mean(window)
let emf_sin = 2*mean(v(source)*sin(w*time)*window)/mean(window)
let out_amplitude = sqrt(out_cos^2 + out_sin^2)
let emf_amplitude = sqrt(emf_cos^2 + emf_sin^2)

* transducer gain: Pout/Pavailable = (2 Vout/Vemf)^2
let gain_db = 20*log10(2*out_amplitude/emf_amplitude)
let out_mv = 1000*out_amplitude
echo "out_mv = $&out_mv"
echo "gain_db = $&gain_db"
.endc
.end
