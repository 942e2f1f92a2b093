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
     |     [replica]  follower chain: vpre = in - V_ls       |
     |           |    SF_t:       vth  = in - 1.0 V  -----> [comparator] -- trip (1.2 V)
     |        vpre                                              |
     |           |                                              v
     +--dump--[removal] C_sw, 5-bit trim --pre-- vpre     [sequencer] 50 MHz, 12-bit count
                 ^  pre / dump / rst / trim (3.3 V)             |
              [phases] up-shifters, break-before-make <--- pre, dump, rst (1.2 V)
     [bias] beta multiplier with start-up, temperature-flat branch, filtered vref
```

## Results

Every analog block is transistors with junction areas, and the sequencer acts through `d_cosim` in the
transient benches. The removal array and the replica are drawn (`layout/core.py`, DRC clean, LVS matched), and
every bench that uses them simulates their extracted netlists. The other blocks are schematics with estimated
wire loads. Rows not met or not built are listed in `signoff/pending`.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Packet flatness, 10 nA to 1 uA, after trim | 1 % (0.5 % at tt) | 0.116 % (0.097 % at tt) | ss_hot | met, extracted core |
| Flatness with sustained 2 uA (stretch) | 1 % | 7.4 % | ff_hot | missed, stretch |
| Packet after trim (model) | 495 to 505 fC | | | model not built |
| Phase margin, idle, dump and reset | 60 deg min | 73.7 deg | ff_hot | met, extracted core |
| Bias start-up after a 1 us ramp | 10 us | 2.82 us | ss_hot | met, schematic |
| Removal settling to 0.1 % | 200 ns | 45.7 ns | ss_cold | met, extracted core |
| Noise, 10 us CDS window (.noise estimate) | 450 e rms | 433 e rms | ss_hot | met, extracted core |
| Noise (stretch) | 300 e rms | 433 e rms | ss_hot | missed, stretch |
| Power, idle and at 1 uA | 1.1 mW | 1.03 mW | tt | met, extracted core |
| Reconstructed charge, 1 uA for 5 us | 1 % | 0.67 % | ff_hot | met, extracted core |
| The same over five mismatch seeds | 1 % | 0.59 % | tt | met, extracted core |
| Model against transistors | 1 % | | | model not built |
| Logic bench and reset test, flow slack and DRC | 0 | | | not built |
| Trim reach over 49 crossings (project row) | 1 LSB min | 1.56 LSB | ff, rppd wcs, MIM bcs, 85 C | met, extracted core |
| Core packet at 10 nA and 1 uA spacings (drawn core) | 1 % | 0.091 % | ss_cold | met, extracted |

The figures are from `bash .ci/run` on a clean clone of revision 14792f7, which differs from this one only in
this paragraph (signoff wall time 1199 s on 8 cores).
[doc/datasheet.rst](doc/datasheet.rst) has them at every corner. Power is from the power bench, whose
sequencer is stdcell transistors. In the sustained 2 uA run `out_fast` saturates, because one array keeps up
with about 1.3 uA, so its packets there are not measurements of the packet.

The noise estimate at the worst corner is 202 e from the integrator, buffer, readout filter and vref, 311 e of
removal kT/C added by hand and 224 e of replica noise held on the plate. The trim steps about 1.45 % of the
packet, and the packet before trim spans 417 to 597 fC over the crossings, so the trim reaches about -20 % and
+25 % from its typical code 14, wider than the specification's "about +-12 %" (see `signoff/pending`).

Of bursts from 0.2 to 4 pC at zero current, each starting with `out_fast` just above the threshold, the
largest reconstructed within 1 % is 1 pC at tt and ss_cold, and larger bursts read low (2.0 % at 1.5 pC and
12.6 % at 4 pC at tt). These are schematic figures from `make overload`, and the channel design notes
(Overload) give the whole sweep, the 0.2 pC burst and the case with `en` held low.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make bench BENCH=packet CORNER=tt` | installs the Python packages, builds the sequencer and the core layout, and runs the packet bench at one corner |
| `make test` | pytest of the measurements, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and the sign-off wall time |

Other targets run outside CI and record what they print:

| target | what it does |
|---|---|
| `make trim CORNER=ss_hot` | the trim code and the packet before and after trim at one corner, on transistors |
| `make bench BENCH=NAME CORNER=NAME` | any bench of `signoff/rotiq.toml` at one corner |
| `make logic` | the sequencer's self-checking bench and reset test around the model |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast corners |
| `make model-args` | the model bench at tt, whose fitted parameters it writes to `model/typical.args` |
| `make records` | linearity from 10 nA to 2 uA, bursts from 0.2 to 4 pC and a count to `ovf`, on the model, with plots |
| `make overload` | bursts and `en` held low on transistors (schematic core), in `build/overload` |
| `make drift` | the packet from -20 to 85 C at the code trimmed at 27 C, extracted core |
| `make fixed-precharge` | the packet against the input node level with the replica and with a fixed-precharge variant |
| `make stress` | the largest gate, drain and bulk voltages of every 3.3 V device over one event at AVDD 3.6 V |
| `make headroom`, `make crossings` | the integrator's headroom, and each block's shortest bench at the crossings of the corners |
| `make layout`, `make layout-plot` | the core layout into `build/layout`, and its pictures in `doc/plots` |

## Tools

The project needs ngspice 45 with its XSPICE `d_cosim` and the Icarus shim, Icarus Verilog, Yosys with
`read_slang`, KLayout with the kit's PCells, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off tool,
which runs the kit's DRC and its own LVS and extraction.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the `frontend` and `channel` levels above them |
| `rtl/` | the sequencer in SystemVerilog, its testbench, the Yosys script onto sg13g2_stdcell, and a behavioural copy of the kit's clock gate for Icarus |
| `model/` | the real-number SystemVerilog model of the channel, its record bench, the logic bench and reset test, and the fitted parameters at tt |
| `flow/` | the OpenROAD flow settings, SDC and timing script of the sequencer |
| `benches/` | ngspice decks of the benches |
| `rotiq/` | Python measurements, the model fit and trim search, and the command benches |
| `layout/` | the KLayout script that draws the removal array and the replica, and its picture script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with `cases/`, `fixtures/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review record and design notes |
