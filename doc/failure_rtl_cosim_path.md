# Co-simulation file names in sim_args

ngspice converts the strings in a `d_cosim` model's `sim_args` to lower case. When the compiled Icarus file (`.vvp`) had an upper-case letter in its path, Icarus could not open it, and the ngspice run hung instead of failing.

Give the `.vvp` file a lower-case path relative to the folder in which ngspice runs, and write plusargs in lower case. In a deck that the sign-off command runs, write `sim_args=["$ROOT/build/rtl/kdc_cosim.vvp", ...]` on the `.model` line itself (not on a continuation line), and the run folder gets a link to the file. A script that writes its own deck must link or copy the file into its run folder, and check that the file exists before it starts ngspice.
