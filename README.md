# rotiq

rotiq is a charge-removal integrating pixel channel for a hybrid X-ray imaging chip on IHP SG13G2. The sensor
current is integrated on a 500 fF feedback capacitor. Each time the integrator output reaches its threshold, a
removal capacitor that was precharged below the input node is connected to it and takes out a packet of
500 fC, and a 12-bit counter adds one. The collected charge is the count times the packet plus the residual on
the feedback capacitor, so the full well is 4095 packets.

The precharge level and the comparator threshold are both level-shifted copies of the input node, made by a
source-follower replica (dynamic thresholding). When the input node drifts up at high current, the precharge
and the threshold move with it, and the packet does not. Nothing in the packet path is referred to a fixed
rail.

```
             sensor: I_in into the node, with 1 pF
                 |
     +-----------+-------------------- C_f 500 fF ----------+
     |  in       |                                          |
     |        [integrator] folded cascode ---------- out_fast -+--> buffer, R_r, C_r --> out (residual)
     |           |                                          |
     |     [replica]  SF_p + R_ls: vpre = in - V_ls         |
     |           |    SF_t:       vth  = in - 1.0 V  -----> [comparator] -- trip (1.2 V)
     |        vpre                                              |
     |           |                                              v
     +--dump--[removal] C_sw, 5-bit trim --pre-- vpre     [sequencer] 50 MHz, 12-bit count
                 ^  pre / dump / rst / trim (3.3 V)             |
              [phases] up-shifters, break-before-make <--- pre, dump, rst (1.2 V)
     [bias] beta multiplier with start-up, temperature-flat branch, filtered vref
```

## Results

Every analog block is transistors, with junction areas and estimated wire loads, and the sequencer acts
through `d_cosim` in the transient benches. No block is drawn yet, so no figure is from an extracted layout.
Rows not met or not built are listed in `signoff/pending`.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Packet flatness, 10 nA to 1 uA, after trim | 1 % (0.5 % at tt) | 0.025 % | ss_hot | met, schematic |
| Flatness with sustained 2 uA (stretch) | 1 % | 7.1 % | tt | missed, stretch |
| Packet after trim (model) | 495 to 505 fC | | | model not built |
| Phase margin, idle, dump and reset | 60 deg min | 73.9 deg | ff_hot | met, schematic |
| Bias start-up after a 1 us ramp | 10 us | 1.56 us | ss_hot | met, schematic |
| Removal settling to 0.1 % | 200 ns | 45.6 ns | ss_cold | met, schematic |
| Noise, 10 us CDS window (.noise estimate) | 450 e rms | 1359 e rms | ss_hot | missed, pending |
| Power, idle and at 1 uA | 1.1 mW | 0.90 mW | tt | met, schematic |
| Reconstructed charge, 1 uA for 5 us | 1 % | 0.40 % | ff_hot | met, schematic |
| The same over five mismatch seeds | 1 % | 0.69 % | tt | met, schematic |
| Model against transistors | 1 % | | | model not built |
| Logic bench and reset test, flow slack and DRC | 0 | | | not built |

The figures are from `make test` on a clean clone of this revision before its documentation was written
(signoff wall time 1605 s on 8 cores), on the schematic netlists. [doc/datasheet.rst](doc/datasheet.rst) has them at every corner.

Of bursts from 0.2 to 4 pC at zero current, each starting with `out_fast` just above the threshold, the
largest reconstructed within 1 % is 1 pC at tt and ss_cold, and larger bursts read low (2.0 % at 1.5 pC and
12.6 % at 4 pC at tt). These are schematic figures from `make overload`, and the channel design notes
(Overload) give the whole sweep, the 0.2 pC burst and the case with `en` held low.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make bench BENCH=packet CORNER=tt` | installs the Python packages, builds the sequencer, and runs the packet bench at one corner |
| `make test` | pytest of the measurements, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and the sign-off wall time |

Other targets: `make trim CORNER=ss_hot` prints the trim code and the packet before and after trim at that
corner, and `make bench BENCH=NAME CORNER=NAME` runs any bench of `signoff/rotiq.toml` at one corner.
`make overload` runs the overload bench outside CI on 4 workers, with its runs in `build/overload`.

## Tools

The project needs ngspice 45 with its XSPICE `d_cosim` and the Icarus shim, Icarus Verilog, Yosys, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off tool.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the `frontend` and `channel` levels above them |
| `rtl/` | the sequencer in SystemVerilog, its testbench, and the Yosys script onto sg13g2_stdcell |
| `benches/` | ngspice decks of the benches |
| `rotiq/` | Python measurements, the trim search and the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with `cases/`, `fixtures/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review record and design notes |
