* two_tone: third-order intercept of sugarmatch from two tones at 2.43 and 2.45 GHz
.include ../spice/sugarmatch.spice

* Supply ramps in 10 us and EN rises 0.5 us after it, as in the func bench.
* Both tones start together 1.1 us after EN and step through three levels of
* available power per tone, each held 300 ns. Each level is read over its
* last 100 ns, which is 2, 241, 247, 243 and 245 periods of the 20 MHz
* spacing, the two IM3 products and the two tones. A 50 ns window is not a
* whole number of periods of the products, and leaks the tones into them.
.param t_ramp=10u t_en=10.5u t_edge=1n
.param f_low=2.43e9 f_high=2.45e9 t_tone=11.6u
.param p1_dbm=-40 p2_dbm=-35 p3_dbm=-30
.param hold=300n t_read=100n t_settle={hold - t_read}
.csparam t_tone={t_tone} hold={hold} t_read={t_read} t_settle={t_settle}
.csparam t_stop={t_tone + 3*hold}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
Ren en_source en 1k

* high gain throughout
Vlg lowgain_source 0 0
Rlg lowgain_source lowgain 1k

* Stack one sine a tone and level in series, each adding its step of EMF. The
* hold is a whole number of periods of both tones, so the steps stay in phase.
.func emf(p) {20*sqrt(1e-3*10**(p/10))}
Vl1 s1 0 dc 0 sin(0 {emf(p1_dbm)} {f_low} {t_tone})
Vh1 s2 s1 dc 0 sin(0 {emf(p1_dbm)} {f_high} {t_tone})
Vl2 s3 s2 dc 0 sin(0 {emf(p2_dbm) - emf(p1_dbm)} {f_low} {t_tone + hold})
Vh2 s4 s3 dc 0 sin(0 {emf(p2_dbm) - emf(p1_dbm)} {f_high} {t_tone + hold})
Vl3 s5 s4 dc 0 sin(0 {emf(p3_dbm) - emf(p2_dbm)} {f_low} {t_tone + 2*hold})
Vh3 source s5 dc 0 sin(0 {emf(p3_dbm) - emf(p2_dbm)} {f_high} {t_tone + 2*hold})
Rs source rfin 50
Xdut rfin rfout en lowgain vdd 0 sugarmatch
Rl rfout 0 50

* Step guide: breakpoints every 6.25 ps from the tone start, 1/64 of a 2.5 GHz
* period. The read windows start and end on the guide's 25 ps grid, so both
* of their ends are time points of the run.
Vguide guide 0 pulse(0 1 {t_tone} 6.25p 6.25p 6.25p 25p)
Rguide guide 0 1k

.options reltol=1e-4 vntol=10n

.control
set num_threads=1
save rfout source
let first = t_tone + t_settle
tran 6.25p $&t_stop $&first 20n

* level number inside each read window, 0 between them
let window = 0*time
foreach level 1 2 3
  let start = t_tone + ($level - 1)*hold + t_settle
  let window = window + $level*(time ge start - 1e-15)*(time le start + t_read + 1e-15)
end

* waveforms at full precision for tcl/two_tone.tcl
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt v(rfout) v(source) window
.endc
.end
