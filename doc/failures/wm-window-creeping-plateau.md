# Write margin refused where the plateau creeps up

The write margin's window was changed to end 0.1 ns before the write enable's fall, and it began at WWL's highest sample. In the crossings record (`signoff sim signoff/records/outside_ci.toml wm --corner ss,ss_best_rc,ss_high_cold --samples 0`), smiora.writetrip refused the wm deck at every SS crossing: "WREN falls within 0.1 ns of WWL's peak, no plateau". The locked row runs at SF -20 C and passed.

Cause: at SS the bounded boost charges the wordline through the slow drivers, and WWL goes on rising by about 1 mV after it has reached 1.31 V, so its highest sample lies at the end of the pulse, inside the 0.1 ns kept clear of the enable's fall. A window that opens at the peak then has no length.

Fix: the window opens where WWL first reaches 99 % of its peak, and the delivered level is the lowest sample from there to the window's end. A flat plateau reads the same, and a creeping one reads its level where it arrived, at most 1 % under its peak. A test with a plateau that creeps from 1.30 V to a 1.32 V peak at the enable's fall has the known answer 1.307 V; the tests of a drooping plateau, an overshoot and the sampled falling edge keep their answers.
