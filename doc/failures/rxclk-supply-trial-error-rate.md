# Clock path on slvt: error rate estimate at the trained codes

Putting the delay line's chain and the receive buffers' clock stages on slvt lowered the model's supply sensitivity from 0.746 to 0.463 ps/mV at ss_cold and from 0.719 to 0.453 ps/mV at ss_hot, and the supply jitter from 3.7 to 2.3 ps rms. The model bench's error rate estimate nevertheless fell, from −26.55 to −24.03 at ss_cold and from −49.78 to −29.01 at ss_hot, with no error in 10⁶ bits at either corner.

The cause is the trained delay code, not the jitter. The estimate changes by 10 to 180 decades for one code either side of a trained code, because one code moves the sampling instant by about 4 ps on a pulse about 26 ps wide at half height. On the trials the logic trained the odd amplifier at ss_hot on code 42, the even amplifier's code, where its best code is 41 (−28.7 against −59.8), and the even amplifier at ss_cold on code 18 where its best is 17 (−23.7 against −202.3). At each amplifier's best code within four of its trained code, the worse amplifier gives −53.0 against −26.2 before at ss_cold, and −59.8 against −49.5 at ss_hot.

When you judge a change to the clock path by the model, compare the supply jitter and each amplifier's estimate at its best code near the trained one, and read the estimate at the trained codes as a property of the training's code choice.
