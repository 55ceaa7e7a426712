# Verilator co-simulation with vlnggen and d_cosim

## Output named after a .v file only

Run on the two .sv sources, ngspice's vlnggen script wrote its library as a hidden file `.so` and its Verilator work folder as `_obj_dir`, both in the current directory. The script takes its base name from the first argument that ends in `.v` and leaves it empty when there is none. The Makefile therefore runs the script inside build/ and passes the wrapper through a link `build/bindr_seq_cosim.v`, so the library is `build/bindr_seq_cosim.so` and nothing is written to the source tree. Verilator parses the `.v` link as SystemVerilog, which is its default language.

The script also exits with status 0 when Verilator fails. The rule removes the old library first and tests for the new one, so a failed build stops make.

## One instance a deck

A deck with two instances of `bindr_seq_tb` crashed ngspice (segmentation fault) right after the warning `Duplicate value 1 in cm_irreversible()`. Both d_cosim instances load the same library, and its interface code keeps the previous outputs in static storage. The wake and function benches must hold exactly one instance.

## Library path under signoff

A relative `simulation=` path is resolved from the run folder, so `build/bindr_seq_cosim.so` failed to load under `signoff sim`. signoff replaces `$ROOT` inside the quoted `simulation=` string, and `simulation="$ROOT/build/bindr_seq_cosim.so"` loads at every corner. A missing library is reported by ngspice as `d_cosim failed to load simulation binary`, and signoff voids the run.
