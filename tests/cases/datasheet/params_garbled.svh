// sugarmatch model parameters at tt, model bench
.TS(2.5e-10),
OFF1_S = 5e-9
.SEED(1)
