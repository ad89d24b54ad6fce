# vlnggen build failures

## Verilator options taken by ngspice

`ngspice vlnggen --top-module loop_logic` followed by the sources printed "unrecognized option '--top-module'", and Verilator then looked for a file called loop_logic and stopped. ngspice still exited with status 0. ngspice reads options ahead of the script's arguments. The Makefile now puts `--` ahead of every Verilator option and checks that the library was written.

## Library without a name

With only `.sv` sources, vlnggen wrote its library as `.so` and its objects into `_obj_dir`. The script takes the output name from the first argument that ends in `.v`, and with none it leaves the name empty. The Makefile builds in its own folder, build/logic/vlnggen, and copies `.so` to build/logic/loop_logic.so.
