# mash3 pipeline: the start moved the modulator's phase by two channel fractions

## Seen
The first pipelined `mash3` (each accumulator adding the registered sum of the one before, the first carry delayed by two cycles and the second by one) reset its accumulators as the chained modulator did, the first at 1 and the others at 0. Its sequence then began with three cycles of `n_int` where the chained one has one, and its long-run mean quantization phase moved from −f to −3f periods (f the channel's fraction), for example from −0.33 to −1.0 periods at 16 + 1/3. Two unit tests of the loop failed with the new sequence: the static loop model, started with its reference placed by that mean phase, swung to 76 ps of loop error in its first cycles against the test's 40 ps, and the pair test's discrete loop no longer ended behind after ten cycles without the correction (`test_static_model_holds_its_phase`, `test_a_correct_pair_passes_despite_the_modulator_and_a_common_offset`). The noise transfer itself was right, and the RTL matched its model.

## Cause
The carry delays are two cycles of latency on the word. Started from the chained reset state, the pipeline lets the oscillator run two extra periods at `n_int` before the first carry arrives, so every run that starts the modulator from reset starts about 2f periods off its later mean, and the model's first pairs of edges take that kick.

## Fix
Reset and hold now load the first accumulator as the chained modulator stands two edges after its reset (its sum from 1 over two steps of the word, with the LFSR's first two bits), its two carries into the first carry's delay stages, and the second accumulator with the chained second sum of one edge. The LFSR starts two states on. The pipelined modulator then gives exactly the chained sequence from every reset and hold release, which a test checks against a chained reference over 16,384 cycles on 12 channels with and without dither, and the logic bench checks against the model over 65,536 cycles on the fraction grid. A second try that only started the first accumulator at twice the word kept the −f mean but not the sequence, so it was dropped. The start's first sum is a register loaded with the shadow word, and its second sum is twice the word plus one or its LSB alone, so the hold path holds no adder.
