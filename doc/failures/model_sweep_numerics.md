# The model's power sweep gave noise for a fundamental

The first core sweep held d at AC ground with a 1 F capacitor and measured the drain current. In a
transient, 1 F turns every rounding error of v(d) into milliamps, and the fitted core curve came out with a
c3 of -3e5 per volt squared. Then the follower's sweep, driven from v(d) plus its tone, carried the core's
own swing once d was no longer held. The fundamental extraction of the settling benches, which fits an
offset and a ramp with the tone in each period, also leaked the third harmonic into the fundamental, so a
known cubic fitted 17% high.

Fixes: the core sweep measures the voltage on d with its real load, the follower's input is referred to a
copy of d's operating point held by a 1 s RC, and the sweep uses a plain Fourier sum over whole periods
(fit.step_fundamentals). The tests in tests/test_model_fit.py hold the fit to a known cubic within 0.3 dB.
