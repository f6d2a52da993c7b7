# mash3: singular matrix at the operating point of the output buffers

The first run of the d_cosim test deck failed in `run_deck` on the line `Warning: singular matrix: check nodes xmash_buf3.an and amash_out#branch_1_1`. ngspice recovered by gmin stepping and the transient was correct, but `bench/spicerun.py` treats any line with "singular matrix" as fatal.

The `dac_bridge` outputs have no defined value during the first operating-point iteration, which leaves the inner node of a `BUFx2_ASAP7_75t_L` without a DC path. A `.nodeset` of 0 V on the five bridge outputs, written by `cosim.mash_lines`, removes the warning. Gmin stepping is still reported, and it is harmless.
