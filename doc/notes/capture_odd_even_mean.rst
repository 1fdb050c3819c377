Odd and even mean of the capture against the model's alternation
=================================================================

What was found
--------------

The capture now counts the odd and the even periods of a window apart, and the duty is
the mean of the two ratios. On the model's own alternating dout
(``Parameters.ideal(delay=15e-9, alternation=0.1)``, pairs 8, 400 us) that mean read
0.159 pp low at +200 mV and 0.176 pp high at -200 mV, while the ratio over whole pairs was
within 0.014 pp. With an alternating current that adds to OTA1's charging current and takes
the same from its discharging current (e = 0.047), the errors were the other way round: the
mean within 0.006 pp, the pair ratio 0.30 pp off at +-200 mV.

Cause
-----

Each period's duty is up/(up + down) of that phase's currents. An error current that moves
both by the same amount (duty (1 + x +- e)/2) cancels in the mean of the duties. The
model's alternation scales the two currents by 1 + a and 1 - a, which cancels in the sum
of the periods instead, so there the ratio over a pair is exact and the mean is off by
(1 + x)/2 * ((1 - x a^2)/(1 - x^2 a^2) - 1). OTA1's mirror mismatch gives a mix of both
forms, because a mirror's error scales the whole current it carries, tail and signal.

Transistor run
--------------

Six mismatch samples of the span bench at typical (``signoff sim signoff/sdm.toml span
--corner typical --samples 6``, whole loop with the period dither, four periods at each of
-200 and +200 mV) settle which form the circuit has. Their single periods alternated by
0.7 to 6.3 pp. The ratio over pairs less the mean of the odd and even ratios came to
-0.51 to +0.48 pp, and e^2 x / (1 - x^2) from each sample's own alternation and duty
predicted every one of the twelve readings within 0.035 pp (for example sample 1 at +200 mV:
0.478 pp read, 0.505 pp predicted). The scaled-current form would give about a seventh of
that. OTA1's alternation therefore acts like an alternating input offset, which the mean
of the two ratios removes, while the ratio over a pair reads up to 0.5 pp wrong at full
scale in these six samples, and about 1 pp for the 8.7 pp alternation of the worst of the 40
offset samples.

What was done
-------------

The software takes the mean of the two ratios, and so do model/timer.py, the model's SNDR
and the tester's procedure. The README's capture section states both forms, and
tests/test_timer.py holds them (test_mean_through_the_loop_model_with_large_alternation and
test_scaled_currents_favour_the_pair_ratio). The offset bench's row inl_mismatch takes the
worse of the two forms for each sample's alternation, so it does not rest on this run.
