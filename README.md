# Sukvane

Sukvane is an eight-phase clock generator for the receive side of a SKY130 1.8 V
serial link. A 100 MHz reference is multiplied by 6, 7 or 8 in a charge-pump PLL,
and a four-stage differential ring gives eight phases 45° apart at 600, 700 or
800 MHz for the samplers of several lanes.

The loop has two phase detectors. A sequential two-flop PFD drives a strong
coarse pump during acquisition, and a dynamic precharge PFD drives a weak fine
pump, 2.5 times smaller, for tracking. A range detector low-pass filters the
sequential PFD's `upc|dnc` pulses and hands the loop filter to exactly one pump:
fine mode is entered below 20% duty and left above 35%. The pump current is a
VDD-ratio voltage across an xhigh_po resistor matched to the filter's R1, so the
loop gain does not follow the beta-multiplier bias over corners.

Every analog block is a hand-written ngspice subcircuit on the kit's devices in
`circuits/`, sized from gm/ID and inverter-delay tables that
`scripts/sizing_tables.py` builds from kit sweeps.

## Block diagram

```
                 +-----------+ upc,dnc  +-----------+ lcb  +-------------+
 ref ---+------->| pfd_seq   |--+------>| cp_coarse |<-----| range_det   |<- preset
        |   +--->|           |  +------------------------->| RC + cmp    |
        |   |    +-----------+          +-----------+      +------+------+
        |   |    +-----------+ upf,upfb | cp_fine   |<- lc,lcb ---+--> lc
        +---|--->| pfd_pre   |--------->|           |
            +--->|           | dnf,dnfb +-----+-----+   code[1:0] to both pumps
            |    +-----------+                | vctrl
            |                        +--------+--------+    +----------+
            |                        | loop_filter     |--->| vco_ctrl |--vbn,vbp--+
            |                        | R1 C1 C2 preset |    +----------+           |
            |                        +-----------------+                           v
            | fb   +---------+ clk +----------+  +-----------------------------------+
            +------| div678  |<----| phase_buf|<-| ring_core: 4 diff stages, band caps |
                   +----+----+     | (ninth)  |  +-----------------+-----------------+
                        | fb       +----------+                    | p1..p4, n1..n4
                   +----v----+                              +------v---------+
                   | div4    |--- fb4                       | phase_buf x8   |--> ph0..ph7
                   +---------+                              +----------------+   (80 fF each)
 bias_gen feeds every pump, the comparator, vco_ctrl and the converters.
```

`circuits/pll_core.spice` instantiates the blocks with twelve phase_buf (eight
lanes, a ninth for the divider and three dummies that balance the ring's load)
and an estimated wire capacitance on each net between blocks.

| Block | Ports | Function |
|---|---|---|
| bias_gen | vdd vss pd nbias pbias ncp pcp | beta multiplier with start-up; VDD-ratio pump reference |
| pfd_seq | vdd vss ref fb upc dnc | two kit reset flip-flops with a delayed reset |
| pfd_pre | vdd vss ref fb upf upfb dnf dnfb | dynamic precharge PFD with complementary outputs |
| range_det | vdd vss nbias preset upc dnc lc lcb | OR, RC low-pass, comparator with hysteresis; preset forces coarse |
| cp_coarse | vdd vss ncp pcp code0 code1 upc dnc lcb en vctrl | coarse pump, 2.5 times the fine one at every code |
| cp_fine | vdd vss ncp pcp code0 code1 upf upfb dnf dnfb lc lcb en vctrl | fine pump behind transmission gates, with a bleed |
| loop_filter | vdd vss vctrl preset psel0 psel1 | R1 with C1, C2 in shunt, preset to 1/3, 1/2 or 2/3 of VDD |
| vco_ctrl | vdd vss pd nbias vctrl vbn vbp | V-to-I and replica bias for the symmetric loads |
| ring_core | vdd vss vbn vbp band0 band1 band2 p1 n1 ... p4 n4 | four delay cells, 3-bit MIM band capacitors |
| phase_buf | vdd vss nbias inp inn out | differential-to-CMOS converter and driver |
| div678 | vdd vss clk sel0 sel1 out | TSPC divider by 6, 7 or 8 |
| div4 | vdd vss clk out | two TSPC toggle stages |

## Results

The figures below come from schematic simulations of the transistor blocks with
estimated wire loads. None comes from the model or an extracted layout yet,
because neither exists. The vco and loop figures are from the sign-off run of
commit 594cdc3 (`signoff run signoff/sukvane.toml` in CI), and the block
figures from `signoff sim` of the same circuits.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band frequency in the window | at most 600 MHz | 373.9 | 369.7 | 399.4 | vco, schematic |
| Highest band frequency in the window | at least 800 MHz | 1160.1 | 1004.6 | 1401.3 | vco, schematic |
| Least overlap of adjacent bands | at least 15% | 82.0 | 68.6 | 89.1 | vco, schematic |
| Lock on transistors with a hand-over | 1 | 1 | 0 | no value | loop, schematic |
| Static phase error in lock | at most 200 ps | 150.5 | 509.6 | no value | loop, schematic |
| Power at 800 MHz, buffers on their loads | at most 12 mW | 6.26 | | | loop, schematic |
| Lock time, model | at most 3 µs | not built | | | |
| Fine and coarse bandwidth, phase margin, model | 1.6 to 4 MHz, 55°, 10 MHz | not built | | | |
| Integrated jitter, model estimate | at most 12 ps | not built | | | |
| Phase spacing and duty cycle under mismatch | ±10 ps, 47 to 53% | not built | | | |
| Model agreement on a 1 ns step | at most 20% | not built | | | |

The loop at tt chose band 5 and pump code 00, started from vctrl preset at half
of VDD with the reference 6 ns late, and locked 1140 ns after preset was
released (plot below). Its ngspice transient took 2136 s. At ss the loop had not
settled by the end of the 1.5 µs run, and at ff the preset run's transient
operating point did not converge before the bench's 70-minute time-out.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Fine-path dead zone (ps) | 4.85 | 0 | 0 | pfd, schematic |
| Fine-path PFD gain (µA) | 21.9 | 16.3 | 27.6 | pfd, schematic |
| Fine pump up / down at code 01 (µA) | 19.19 / 19.25 | 15.72 / 15.86 | 23.90 / 23.79 | pump, schematic |
| Coarse to fine ratio over codes | 2.50 to 2.53 | 2.44 to 2.47 | 2.54 to 2.58 | pump, schematic |
| Pump current deviation over 0.5 to 1.3 V (%) | 4.8 | 8.7 | 4.2 | pump, schematic |
| Icp·R1 (V) | 0.290 | 0.274 | 0.306 | pump, schematic |
| Fine mode entered / left at duty (%) | 19.5 / 35.5 | 18.5 / 34.5 | 19.5 / 35.5 | range, schematic |
| Band search margin (MHz) | 124.2 | 75.1 | 146.0 | vco, schematic |
| Kvco/f of the 800 MHz band (1/V) | 0.73 | 0.50 | 0.97 | vco, schematic |

![Lock transient, schematic transistor loop at tt](doc/plots/lock_tt.png)

![Tuning curves, schematic at tt](doc/plots/tuning_tt.png)

Everything that is not met or not built yet is listed in `signoff/pending`
with its reason. The ring's frequency rises too steeply with temperature: at the
specification's crossings (ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C) the
vco bench misses 800 MHz and 600 MHz respectively. The tt loop's transient
takes about 40 minutes of ngspice against a budget of 30.

## Getting started

You need ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off tool
`signoff`, which the project cannot run without. Python packages are listed in
`requirements.txt`.

Run the typical transistor loop, which leaves the lock transient in
`build/lock_tt.png`:

```
make loop
```

Run the tests of the measurement code:

```
make test
```

`make vco`, `make pfd`, `make pump` and `make range` run one block bench at
`CORNER=tt` (or `ss`, `ff`), and `make tables` rebuilds the sizing tables.

## Sign-off

`signoff run signoff/sukvane.toml` runs every bench at the typical, slow and
fast corners and holds each figure to the specification's limits, which are
copied unchanged into `signoff/sukvane.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. While `signoff/pending` lists an open row, the
verdict is SIGNOFF OPEN, and that file gives each open row with its reason.
`.ci/run` runs the tests and the whole sign-off on every change.

The behavioural stand-ins in `benches/behavioural/` close the loop for
development only and are never part of a sign-off run.
