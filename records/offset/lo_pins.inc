* LO PINS
* Each core's pins are its DC level, a common-mode part (2nd and 4th
* harmonics) and half of the differential part (1st, 3rd and 5th) of either
* sign. Amplitudes are peak volts and phases are those of cosines at t = 0,
* from the LO path run. The sources hold the pins exactly, so the hybrid
* ports' impedance drops out. common and harmonics scale the common-mode and
* the differential harmonics, q_level scales the Q fundamental and q_turn
* (deg) advances it.
VIDC cmi0 0 {i_dc}
VIC2 cmi1 cmi0 sin(0 {common*i_c2} 60e9 0 0 {i_c2_ph+90})
VIC4 cmi cmi1 sin(0 {common*i_c4} 120e9 0 0 {i_c4_ph+90})
VIP1 dip1 cmi sin(0 {i_d1/2} 30e9 0 0 {i_d1_ph+90})
VIP3 dip3 dip1 sin(0 {harmonics*i_d3/2} 90e9 0 0 {i_d3_ph+90})
VIP5 loip dip3 sin(0 {harmonics*i_d5/2} 150e9 0 0 {i_d5_ph+90})
VIN1 din1 cmi sin(0 {-i_d1/2} 30e9 0 0 {i_d1_ph+90})
VIN3 din3 din1 sin(0 {-harmonics*i_d3/2} 90e9 0 0 {i_d3_ph+90})
VIN5 loin din3 sin(0 {-harmonics*i_d5/2} 150e9 0 0 {i_d5_ph+90})

VQDC cmq0 0 {q_dc}
VQC2 cmq1 cmq0 sin(0 {common*q_c2} 60e9 0 0 {q_c2_ph+90})
VQC4 cmq cmq1 sin(0 {common*q_c4} 120e9 0 0 {q_c4_ph+90})
VQP1 dqp1 cmq sin(0 {q_level*q_d1/2} 30e9 0 0 {q_d1_ph+q_turn+90})
VQP3 dqp3 dqp1 sin(0 {harmonics*q_d3/2} 90e9 0 0 {q_d3_ph+90})
VQP5 loqp dqp3 sin(0 {harmonics*q_d5/2} 150e9 0 0 {q_d5_ph+90})
VQN1 dqn1 cmq sin(0 {-q_level*q_d1/2} 30e9 0 0 {q_d1_ph+q_turn+90})
VQN3 dqn3 dqn1 sin(0 {-harmonics*q_d3/2} 90e9 0 0 {q_d3_ph+90})
VQN5 loqn dqn3 sin(0 {-harmonics*q_d5/2} 150e9 0 0 {q_d5_ph+90})
