# keel-taper

keel_hv is a 3.3 V standard-cell library for IHP SG13G2, built on the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. The series stacks of the NAND and NOR cells are tapered: the device i places up from the rail has width W_i = alpha^i W_0, so the widest device sits at the rail and the narrowest at the output. The widths of every chain come from one table in keel/stack.py, which both the schematic writer and the layout generators read.

## Building and sign-off

On a fresh machine two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make` | makes the venv if it is missing, builds the library (`make cells`) and signs it off (`make signoff`) |
| `make test` | runs the unit tests, then the same build and `signoff run signoff/keel_hv.toml` |
| `make check-taper` | reads every tapered chain's gate widths from build/gds/ and holds them to the width table (part of `make`) |
| `make views` | copies the built schematics, Verilog and LEF into cells/ and lef/ for committing |
| `make clean` | removes build/ except the tool venv |

The venv is made by tools/venv.sh: uv goes into build/tools, and the Python 3.12 venv .venv is made from the pyenv 3.12 interpreter and requirements.txt. The build needs PDK_ROOT set to the folder that holds ihp-sg13g2. CI runs `.ci/run`, which calls `make test` and passes with an empty HOME.

`signoff` is the machine's sign-off command, and the project needs it along with KLayout, Magic, Netgen and ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, which `make signoff` prints after every run.

signoff/keel_hv.limits.toml must equal the locked copy of the specification. It is copied from there with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares it with the lock.

## Notes

- We draw with gdsfactory on our own layer map (keel/layers.py), and a unit test holds it to the kit's sg13g2.lyp. We do not install ihp-gdsfactory 2.0.1, because importing it pulls in sax and, through gplugins, jax, about 1 GB in all, and we install only what we import.
- PDK=sky130A may be set on these machines. gdsfactory reads that variable, so our code activates its own gdsfactory Pdk before drawing. The kit's .spiceinit loads the models through PDK, so ngspice runs need PDK=ihp-sg13g2.

## Repository layout

| folder | contents |
|---|---|
| keel/ | row template, layer map, width table, circuits, schematic writer, layout generators, LEF and Verilog writers, taper geometry check |
| cells/ | committed schematics (CELL.spice) and Verilog (CELL.v), generated |
| lef/ | committed LEF views, generated |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and results |
| tools/ | venv set-up (tools/venv.sh) |
| tests/ | unit tests, with inputs we write in tests/cases/, files from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
