# mash3: vlnggen names the library ".so" and hides Verilator errors

The first build of the d_cosim library from `rtl/mash3.sv` and `rtl/mash3_cosim.sv` seemed to produce nothing. The library was there, but as a hidden file called `.so`, with its Verilator output in `_obj_dir`.

The cause is the way ngspice's `vlnggen` script picks the output name. It takes the base name of the first argument that ends in `.v`, and with only `.sv` sources it is left with an empty name. The same script also ends with exit code 0 when Verilator stops on an error, so a broken source gives a successful build step and an old library.

The rule in `rtl/cosim.mk` now builds in an empty folder for each channel (vlnggen also refuses to run beside an old `inputs.h`), checks that `.so` was written, and renames it to `build/cosim/mash3_<n_int>_<n_frac>.so`. A Verilator error therefore stops `make` with the build log printed.
