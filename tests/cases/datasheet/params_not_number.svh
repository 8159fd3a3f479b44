.TS(2.5e-10),
.OFF1_S(5e-9s),
