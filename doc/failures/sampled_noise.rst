Noise sampled on the comparator gate
====================================

Auto-zeroing freezes the noise of the zeroing loop on the comparator's gate. With a 0.53 pF input
capacitor this was 0.34 mV rms at fast (noise above 100 kHz, jitter bench, schematic), and with the
comparator's own 0.28 mV the jitter estimate was 0.055 % against the specification's 0.05 %.

Fix: the input capacitor was raised to 1 pF, with the threshold step in proportion, and the sampled
noise fell to 0.26 mV at fast. Wider input devices halved the comparator's own noise, but slowed the
stage and raised the supply figure at slow from 1.5 to 2.1 %/V, so they were not kept.
