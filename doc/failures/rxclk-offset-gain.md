# Offset of clk_hyst_amp counts double against short lobes

With an input pair of 16 fins and loads of 4 and 8 fins, eight mismatch seeds at tt gave an offset of about 15 mV rms, and one seed held the output high for every negative test lobe. The pair was raised to 64 fins and the loads to 12 and 36 fins.

Note that an offset moves the lobe-peak thresholds by about 2.5 times its static value. The lobes last about 40 ps and the first stage integrates them, so a static offset of 16 mV between the input transistors shifted the thresholds from 65 mV to 30 mV and beyond 120 mV. Judge the offset with the lobe shape of the channel, as the `clock_path` bench does, and not with a slow ramp.
