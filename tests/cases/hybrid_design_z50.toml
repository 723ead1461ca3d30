# Design point of the channel's hybrids at 50 ohm, rounded as the plan gives it
cells = 4
coupling_db = -3
theta_deg = 66
frequency_hz = 30e9
z0_ohm = 50

ze_ohm = 165.9
zo_ohm = 95.3
ce_ff = 7.9
cs_ff = 109
