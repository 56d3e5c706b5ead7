"""numpy model of the frame-based PRBS receiver: y = P x + d, x_hat = P^-1 y, the spur laws and the agreement
check the transistor-level system is held against (specification, section 5).

prbs      maximal LFSR and the bit -> +-1 map
matrix    P = S/N, its closed-form inverse, condition numbers
channel   the channel bank with gains, offsets and capacitor weights; reconstruction
spectrum  the line-power convention (X = FFT/L, two-sided |X[b]|^2) and coherent tones
spurs     exact line amplitudes from offsets, gains and weights
agreement the agreement check (20 dB range, 1 dB window, at least five spurs; edition 2's spurs)
proof     the proof's test tone (bin, amplitude, amplifier headroom) and the mismatch the score draws
detection the agreement check's detection score (undersized capacitors missed, false alarms)
numfmt    number formatting without negative zeros
planner, theory, montecarlo, errata, report: tone planning, closed forms, Monte Carlo, the document's
errata and docs/model-report.md
"""
