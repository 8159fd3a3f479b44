* func: power-up, enable and a 2.44 GHz tone through sugarmatch
.include ../spice/sugarmatch.spice

* Supply ramps in 10 us, EN rises 0.5 us after it, and the -30 dBm tone
* starts 1.1 us after EN by its source delay.
.param t_ramp=10u t_en=10.5u t_edge=1n
.param f_tone=2.44e9 t_tone=11.6u cycles=40 cycles_read=20
.param p_dbm=-30
.param v_emf={2*sqrt(2*50*1e-3*10**(p_dbm/10))}
.param t_stop={t_tone + cycles/f_tone} t_read={t_tone + (cycles - cycles_read)/f_tone}
.csparam f_tone={f_tone} t_stop={t_stop} t_read={t_read}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
Ren en_source en 1k

* high gain
Vlg lowgain_source 0 0
Rlg lowgain_source lowgain 1k

* 50 ohm source and load
Vs source 0 dc 0 sin(0 {v_emf} {f_tone} {t_tone})
Rs source rfin 50
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50

* Step guide: the edges of this unloaded pulse train cap the time step at
* 1/64 of the tone period once the tone starts. A global maximum step would
* hold the 10 us ramp to the same step and take a hundred times longer.
Vguide guide 0 pulse(0 1 {t_tone} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {0.25/(16*f_tone)} {1/(16*f_tone)})
Rguide guide 0 1k

.control
set num_threads=1
tran 5p $&t_stop $&t_read 20n
linearize v(rfout) v(source)

* fundamental of output and EMF over the last 20 cycles
let w = 2*pi*f_tone
let out_cos = 2*mean(v(rfout)*cos(w*time))
let out_sin = 2*mean(v(rfout)*sin(w*time))
let emf_cos = 2*mean(v(source)*cos(w*time))
let emf_sin = 2*mean(v(source)*sin(w*time))
let out_amplitude = sqrt(out_cos^2 + out_sin^2)
let emf_amplitude = sqrt(emf_cos^2 + emf_sin^2)

* transducer gain: Pout/Pavailable = (2 Vout/Vemf)^2
let gain_db = 20*log10(2*out_amplitude/emf_amplitude)
let out_mv = 1000*out_amplitude
echo "out_mv = $&out_mv"
echo "gain_db = $&gain_db"
.endc
.end
