# Flow: the modulator's first stage missed the 1.34 ns fdiv cycle

## Seen
The first recorded run of the stock ASAP7 flow on the pipelined logic (`make flow_run` on commit efe5f4e, `fdiv` at 1.34 ns, 5% derate, OpenSTA on the routed netlist with one corner loaded at a time) left −4.2 ps of setup slack at the slow corner, from `modulator.acc1[0]` to `modulator.acc1[23]`. Hold slack was +48.4 ps at slow and +21.0 ps at fast, with no route violations, 5,161 cells and 1,128 µm² of core. The path runs through a chain of seven full adders and then a chain of ten half adders with AND3 and NOR2 gates between them, which is the word added to the accumulator and then a separate increment for the dither bit, both rippling. The other two accumulators, which add two words and nothing else, had a few hundred picoseconds to spare. An earlier, unrecorded run of the same flow on the first pipelined version (started from the chained reset state, before the start logic of the note on the pipeline's start phase) had met the cycle with +274 ps, its worst path on the third accumulator.

A second run (commit 7b18aed), with the word plus one taken from a register so that the first stage adds two operands, was stopped after clock tree synthesis, where the flow's repair left −160 ps on `modulator.carry1`. Synthesis alone, timed at the slow corner without wires, gave −172 ps on the same path.

## Cause
The platform maps every adder that synthesis can find onto the kit's full-adder cells (`ADDER_MAP_FILE`). Those cells chain into a ripple carry that abc treats as fixed cells and cannot restructure, and the resizer can only upsize along the ripple. Whether an adder is found as full adders depends on how its sum is written, which is why the two other accumulators escaped, and why taking the dither out of the sum made the first one slower rather than faster.

## Fix
The flow configuration leaves `ADDER_MAP_FILE` empty, so every adder goes to abc as logic. Synthesis of the same RTL, timed the same way, then gives +232 ps on the first stage for 6% more cell area (645 against 607 µm²). The first stage keeps the register of the word plus one, selected by the dither bit, and the start state's first sum from a register loaded with the shadow word, so the hold path holds no adder. The sequence is unchanged (the RTL against the model on the logic bench's fraction grid and in the unit tests).
