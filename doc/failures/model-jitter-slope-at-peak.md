# Jitter taken through the slope at the pulse peak

Up to run 17 the model turned the receive clock path's jitter into voltage through the input's slope at the sampling instant, in the long run, in the training and in the error-rate estimate. The instant sits on the pulse peak, where the slope is close to zero, so the 4.0 ps rms of jitter at the slow corners hardly counted, while the received pulse is only about 40 ps wide between its zero crossings. The estimate read 10^-26.5 at ss_cold and 10^-49.8 at ss_hot (run 17, model).

Fix: the model holds each amplifier's aperture-weighted cursors, crosstalk and driven level on a grid of instant shifts 0.5 ps apart, and each decision of the long run and of the training takes the cursors at its own drawn shift. The estimate integrates the noise's tail over every ISI pattern and over the jitter's distribution. Between grid rows the margin is linear, as it is in the long run, so each cell's error follows in closed form. A triangular pulse sampled at its peak, where the slope method gives no penalty at all, now gives 2 Q(W / sigma) in the estimate and in 10^6 bits of the long run (`tests/test_model_link.py`). On the corrected model and run 17's circuits (run J1), the training placed the even instant within 1 ps of the centre of its worst-pattern eye at ss_cold, and the estimate read 10^-7.0 there and 10^-7.5 at ss_hot, with no error in 10^6 bits at any corner (`runs/model.md`, section on jitter as a shift of the instant).
