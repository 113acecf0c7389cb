kind = "models"

[[spec]]
name = "gm"
figure = "op.gm_ms"
min = 19.125
max = 30.625
unit = "mS"

[[spec]]
name = "z_back"
figure = "zback.z10meg_ohm"
max = 100
unit = "ohm"

[[spec]]
name = "stability_fvf"
figure = "stability.pm_fvf_deg"
min = 45
unit = "deg"

[[spec]]
name = "nf_choke"
figure = "noise_rf.nf_choke_db"
unit = "dB"
stretch = true
