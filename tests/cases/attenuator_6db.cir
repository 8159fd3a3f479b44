6 dB matched T attenuator and 50 ohm line, generates attenuator_6db.txt
* Run from the repository root: ngspice -b tests/cases/attenuator_6db.cir
* The pad has |S21| = 0.5 and S11 = S22 = 0, so K = 2.125 and |Delta| = 0.25.

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* T pad, series arms 50/3 ohm and shunt arm 200/3 ohm
R1 in mid {50/3}
R2 mid pad {50/3}
R3 mid 0 {200/3}

* Matched line, adds phase only
T1 pad 0 out 0 z0=50 td=37p

.control
set num_threads=1
set wr_vecnames
sp lin 20 0.1e9 10e9
wrdata tests/cases/attenuator_6db.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
