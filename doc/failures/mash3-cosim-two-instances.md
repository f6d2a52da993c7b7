# mash3: two d_cosim instances in one ngspice run crash

We tried a deck with two modulators on the same clock, each with its own `d_cosim` instance of the same library. ngspice ended with a segmentation fault before writing any data. With the second instance pointed at a copy of the library under another file name and given its own `irreversible` value, the run finished, but the first modulator lost its top bit for its first ten cycles (0 and 1 where 16 and 17 were due) and the second one's sequence did not match the model.

The Verilator shim that vlnggen compiles into the library keeps the previous output bits in a static array. The library is loaded with `RTLD_GLOBAL`, which probably lets a second copy bind to the first one's symbols, so the two instances share that state. Every deck must therefore hold at most one Verilator `d_cosim` instance. The loop needs only one modulator, so nothing in the design changes, but a bench that wants two channels must run them as two decks.
