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

`signoff/core.toml` and `signoff/integrator.toml` end **SIGNOFF PASS**. `signoff/rotiq.toml` ends **SIGNOFF
OPEN**: its one failing item, the project's tracking_gain row, is on the pending list. Every analog block is
transistors with junction areas, and the sequencer acts through `d_cosim` in the transient benches. The removal
array and the replica (`layout/core.py`) and the integrator (`layout/integrator.py`) are drawn, DRC clean and
LVS matched, and every bench that uses them simulates their extracted netlists. The bias, phases and comparator
blocks are schematics with estimated wire loads. The model rows come from the real-number model, fitted at each
corner to block runs of that corner, and the flow rows from the routed sequencer.

The table gives each row's worst figure over the corners. The figures are from `bash .ci/run` on a clean
clone of commit e024982 with an empty HOME and the locked files beside it, and 278 pytest cases passed. The
sign-off wall time was 1744 s on 8 cores, and 1986 and 1785 s in runs on 9872bf1 and eeaf8e1 with the same figures.
On a slower 8-core host, where the packet bench at tt took 854 s alone (`signoff sim`), the run of 57ec21f took 3794 s
with the same figures. At ss_hot and ff_hot the replica bench's operating points fall back to ngspice's transient, so
its figures there are less sure than at tt and ss_cold.
[doc/datasheet.rst](doc/datasheet.rst) has every row at every corner (`doc/results.rst`, written by
`python3 -m rotiq.results` from that run's `spec/values.csv`).

| Row | Limit | Worst | Unit | Where | From |
|---|---|---|---|---|---|
| trim_reach | at least 1 | 1.45 | LSB | tt | transistors, core schematic with the bias |
| trim_spread (stretch) | none | 17.89 | % | tt | transistors, core schematic with the bias |
| tracking_gain | at least 0.85 | 0.285 | V/V | ss_hot | transistors, core and integrator extracted |
| level_shift (stretch) | none | 1.895 | V | ss_cold | transistors, core and integrator extracted |
| bias_ringing | at most 1 | 0.001 | mV | ss_hot | schematic (bias) |
| phases_stress | at most 3.6 | 3.444 | V | ss_hot | schematic (phases) |
| flatness | at most 1 | 0.1077 | % | ss_hot | transistors, core and integrator extracted |
| flatness_typical | at most 0.5 | 0.0839 | % | tt | transistors, core and integrator extracted |
| packet_trimmed | at least 495, at most 505 | 497.3 | fC | ss_cold | model, fitted to block runs with the core and integrator extracted |
| flatness_2u (stretch) | at most 1 | 8.684 | % | ff_hot | transistors, core and integrator extracted |
| phase_margin | at least 60 | 68.24 | deg | ff_hot | transistors, core and integrator extracted |
| startup | at most 10 | 2.814 | us | ss_hot | schematic (bias) |
| settling | at most 200 | 62.97 | ns | ss_cold | transistors, core and integrator extracted |
| noise | at most 450 | 443.9 | e rms | ss_hot | transistors, core and integrator extracted |
| noise_low (stretch) | at most 300 | 443.9 | e rms | ss_hot | transistors, core and integrator extracted |
| power | at most 1.1 | 1.047 | mW | tt | transistors, core and integrator extracted |
| channel | at most 1 | 0.8208 | % | ff_hot | transistors, core and integrator extracted |
| channel_mismatch | at most 1 | 0.6602 | % | tt | transistors, core and integrator extracted |
| model_agreement | at most 1 | 0.0893 | % | ff_hot | model, fitted to block runs with the core and integrator extracted |
| logic_bench | at most 0 | 0 |  | tt | model |
| logic_reset | at most 0 | 0 |  | tt | model |
| flow_setup | at least 0 | 8.791 | ns | tt | routed layout |
| flow_hold | at least 0 | 0.0833 | ns | tt | routed layout |
| flow_drc | at most 0 | 0 |  | tt | routed layout |
| core_flatness | at most 1 | 0.1001 | % | ff_hot | transistors, drawn core extracted |
| integrator_phase_margin | at least 60 | 68.2 | deg | ff_hot | integrator extracted, its loads schematic |

Rows whose bench runs its own crossings or has no analog corner (trim_reach, logic, flow) are judged once,
at tt. The planted faults are all caught: a start-up kick removed from the bias (startup), dump closing before
precharge opens in the sequencer (logic bench), and the replica's drop resistor sized at a sixth of its length
and drawn to match (packet_trimmed on the model). The two layout faults of `signoff/core.toml`, a bit 3 trim
unit's bottom plate joined to its bit 4 neighbour and the main removal capacitors drawn at the trim unit's
width, are caught by LVS.

Outside CI, on the model at tt (`make records`), the reconstructed charge reads 0.17 to 0.30 % low from 10 nA to
1.47 uA, the 0.9 fC that the trim step leaves plus the packet's rise with the input node, and the largest single
burst reconstructed within 1 % is 1.1 pC. On transistors (`make overload`, schematic blocks) it is 1 pC at tt and
ss_cold, and larger bursts read low. With one trim at 27 C, at tt and AVDD 3.3 V, the packet drifts by 0.27 % from
-20 to 85 C (`make drift`, extracted core). On slow silicon a code found at 27 C and AVDD 3.3 V fails the ±1 %
packet row at -20 C and AVDD 3.6 V, so the code is found at the temperature and supplies of use. The replica moves
the packet by 18.3 fC for 100 mV on the input node against 27.5 fC with
a fixed precharge (`make fixed-precharge`, schematic replica in both), and its tracking gain of 0.29 to 0.35 in the
sign-off run of e024982 (core and integrator extracted) misses the project's row of 0.85. At AVDD 3.6 V no gate of
the channel sees more than AVDD, and two see more than the 3.3 V rating, the dump and reset switches at 3.44 V from
gate to body (`make stress`, core and integrator extracted). At the two crossings whose runs had needed ngspice's
transient operating point, the front end brought up from a supply ramp reaches the state of its operating point
(`make power-up`), so there is no second state, and both runs meet their rows. Of these targets, `make overload`,
`make stress` and `make power-up` ran on the present netlists; `make records`, `make drift` and
`make fixed-precharge` were last run before the integrator was drawn and the phases block moved to its inner rails.

`signoff/pending` lists what is still open: the trim span against the specification's "about +-12 %", the
replica's tracking gain, and the two missed stretch rows.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make bench BENCH=packet CORNER=tt` | installs the Python packages, builds the sequencer and the core and integrator layouts, and runs the packet bench at one corner |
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
| `make power-up` | the front end's operating point against its state after a supply ramp, at the crossings whose runs had needed the ramp |
| `make layout`, `make layout-plot` | the core and integrator layouts into `build/layout`, and their pictures in `doc/plots` |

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
| `layout/` | the KLayout scripts that draw the removal array and the replica (`core.py`) and the integrator (`integrator.py`) with their shared helpers (`sheet.py`), and the picture script |
| `signoff/` | the sign-off configurations of the channel, the drawn core and the drawn integrator, the locked limits and the pending list |
| `tests/` | pytest of the measurements, with `cases/`, `fixtures/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review record and design notes |
