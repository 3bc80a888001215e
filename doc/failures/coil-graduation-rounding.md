# Graduated widths moved the inner hole

Graduated widths and spacings were first snapped to the 0.5 um grid one by one with round-half-up. The offsets of a centred graduation come in pairs of equal size and opposite sign, and round-half-up moved both members of a pair that sat on a half step upward. A 5-turn coil at chi_w = +0.3, chi_s = +0.3 grew 1.5 um of track per side, so its inner hole closed by 3 um and the graduated coil no longer had the uniform coil's fill factor.

Each offset is now snapped symmetrically about zero before it is added to the mean. The offsets then still sum to zero, and the inner hole of every graduated coil equals that of its uniform coil. `test_graduation_follows_equation_5` checks this.
