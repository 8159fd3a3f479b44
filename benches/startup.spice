* startup: power-up, enable and re-enable of sugarmatch
.include ../spice/sugarmatch.spice

* Supply ramps in 10 us and EN rises 0.5 us after it. After the first on
* interval EN goes low for 3 us, then for 5 ns, 20 ns, 100 ns and 1 us, each
* followed by 2 us on. Every enable is judged 1 us after its edge against the
* current at the end of the first on interval.
.param t_ramp=10u t_edge=1n t_on=2u
.param t_en1=10.5u t_off1=13.5u
.param t_en2={t_off1+3u}
.param t_off3={t_en2+t_on} t_en3={t_off3+5n}
.param t_off4={t_en3+t_on} t_en4={t_off4+20n}
.param t_off5={t_en4+t_on} t_en5={t_off5+100n}
.param t_off6={t_en5+t_on} t_en6={t_off6+1u}
.param t_stop={t_en6+t_on}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_source 0 pwl(0 0 {t_en1} 0 {t_en1+t_edge} {vdd}
+ {t_off1} {vdd} {t_off1+t_edge} 0 {t_en2} 0 {t_en2+t_edge} {vdd}
+ {t_off3} {vdd} {t_off3+t_edge} 0 {t_en3} 0 {t_en3+t_edge} {vdd}
+ {t_off4} {vdd} {t_off4+t_edge} 0 {t_en4} 0 {t_en4+t_edge} {vdd}
+ {t_off5} {vdd} {t_off5+t_edge} 0 {t_en5} 0 {t_en5+t_edge} {vdd}
+ {t_off6} {vdd} {t_off6+t_edge} 0 {t_en6} 0 {t_en6+t_edge} {vdd})
Ren en_source en 1k

* times for the control section
.csparam t_en1={t_en1} t_off1={t_off1} t_en2={t_en2} t_off3={t_off3} t_en3={t_en3}
.csparam t_off4={t_off4} t_en4={t_en4} t_off5={t_off5} t_en5={t_en5} t_off6={t_off6}
.csparam t_en6={t_en6} t_stop={t_stop}

Xdut rfin rfout en vdd 0 sugarmatch
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
tran 1n $&t_stop 0 5n
let idd = -i(vdd)
let en_v = v(en)

* waveform for the plot of the supply current
wrdata startup_current.txt idd en_v

* reference current, power and off current, read 10 ns ahead of each EN
* edge so that no edge is caught
let t_ref = t_off1 - 10n
meas tran i_ref find idd at=$&t_ref
let t_quiet = t_en2 - 1u
meas tran i_off avg idd from=$&t_quiet to=$&t_en2
let power_mw = 1000*i_ref*v(vdd)[length(idd)-1]
let off_ua = 1e6*i_off
echo "power_mw = $&power_mw"
echo "off_ua = $&off_ua"

* current error 1 us after each enable
let settle_pct = 0
let startup_gate_mv = 0
foreach n 1 2 3 4 5 6
  let t_check = t_en$n + 1u
  meas tran i_check find idd at=$&t_check
  let error_pct = 100*abs(i_check - i_ref)/i_ref
  echo settle_en{$n}_pct = $&error_pct
  if error_pct > settle_pct
    let settle_pct = error_pct
  end
end
echo "settle_pct = $&settle_pct"

* start-up device gate at the end of every on interval
foreach t_end $&t_off1 $&t_off3 $&t_off4 $&t_off5 $&t_off6 $&t_stop
  let t_gate = $t_end - 10n
  meas tran kick find v(xdut.xcore.kick) at=$&t_gate
  let kick_mv = 1000*abs(kick)
  if kick_mv > startup_gate_mv
    let startup_gate_mv = kick_mv
  end
end
echo "startup_gate_mv = $&startup_gate_mv"

* time for VG to reach 90 % of its final value after the first enable
meas tran vg_final find v(xdut.xcore.vg) at=$&t_ref
let vg_90 = 0.9*vg_final
meas tran t_vg90 when v(xdut.xcore.vg)=$&vg_90 rise=1
let vg90_ns = 1e9*(t_vg90 - t_en1)
echo "vg90_ns = $&vg90_ns"
.endc
.end
