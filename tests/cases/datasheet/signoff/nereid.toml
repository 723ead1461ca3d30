include = "signoff/nereid.limits.toml"

[[spec]]
name = "mixer_lo_slope"
figure = "mixer_lo.lo_slope_db_per_db"
max = 0.25
unit = "dB/dB"
about = "Slope of the mixer's IF gain against LO amplitude"

[[spec]]
name = "core_gain_match"
figure = "core_match.gain_diff_db"
max = 0.3
unit = "dB"
samples = 3
about = "Difference of the I and Q conversion gains of the extracted cores"

[[spec]]
name = "trim_step_evenness"
figure = "hybrid_ac.step_ratio"
max = 1.2
about = "Largest over smallest quadrature step of the trim code"
