// sugarmatch model parameters at tt, model bench
.OFF1_S(5e-9),
.OFF2_S(2e-8),
.OFF3_S(1e-7),
.OFF4_S(1e-6),
.OFF5_S(3e-6),
.SEED(1)
