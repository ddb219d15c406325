# wimquad

wimquad is a quadrature clock PLL IP on IHP SG13G2. It multiplies a 100 MHz reference by 24, 28 or 32 and hands four phases, c0, c90, c180 and c270, at 2.4, 2.8 or 3.2 GHz to the strobe and data samplers of a stacked-memory base die. Each phase drives its own sense-amplifier sampler, clocked by a free-running sampling clock of about 97 MHz, so that the code-density histogram of the four sampled bits measures every phase spacing on its own. A six-bit signed delay trim in each phase buffer then corrects it.

```
          +-----+ up/dn +------+  vctrl  +-----+ itune  +------+ ip,in  +-----------+
 ref ---->| pfd |------>| pump |----+--->| v2i |------->| ring |-qp,qn->| phbuf x4  |--> c0 c90 c180 c270
          +-----+       +------+    |    +-----+ ilatch +------+        +-----------+         |
             ^                  [filter]                band[2:0] |         trim[5:0] x4       v
             | fb  +------+  +------+  +------+                   |                     +-----------+
             +-----| divn |<-| div2 |<-| div2 |<------------------+ (dummy div2 on Q)   | sampler x4|<-- sclk
                   +------+  +------+  +------+                                         +-----------+
                   ndiv[1:0]                                                                  | q[3:0]
```

The loop is an integer-N charge-pump PLL. A tri-state detector drives a current-steering pump of 100 uA with a replica-held dump node. The second-order filter of rppd and cap_cmim feeds a degenerated NMOS V-to-I converter, whose current tunes a two-stage latched-CML npn13G2 ring with eight switched-capacitor bands. Two CML divide-by-2 stages with AC-coupled NMOS clock pairs and a static CMOS divide-by-6, 7 or 8 close the loop. The ring, the CML dividers and the phase buffers run from vdd (1.5 V), the rest from vcore (1.2 V).

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet). Each names the run that made it.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Ring span, continuous band chain, tt | 1.73 to 4.22 GHz | 2.4 to 3.2 GHz covered | oscillator bench `osc`, tt, schematic |
| Ring span, slow | 1.45 to 3.30 GHz | 2.4 to 3.2 GHz covered | `osc`, slow, schematic |
| Ring span, fast | 2.17 to 5.66 GHz | 2.4 to 3.2 GHz covered | `osc`, fast, schematic |
| Least overlap of adjacent bands | 5.4% (tt), 3.5% (slow), 8.2% (fast) | at least 3% | `osc`, schematic |
| Kvco per band, tt | 0.75 to 1.38 GHz/V (0.36 to 0.40 of f per volt) | about 0.3 of f per volt planned | `osc`, tt, schematic |
| Ring running at vctrl = 0 V, bands 0 and 7 | yes at tt, slow and fast | must run (own row) | `osc`, schematic |
| vctrl shift for band 4 taken to the other temperature end | 1.6 mV (tt to 105 °C), 21.6 mV (slow, 105 to -40 °C), 25.1 mV (fast, -40 to 105 °C) | at most 60 mV (own row) | `osc`, schematic |
| Lock at tt from a 1 ns phase error | locked, settled to 50 ps in 430 ns | locked | `loop`, tt, two-run form: settling run with behavioural ring and dividers fitted to the tt tuning curve, then 10 reference cycles of the whole transistor deck |
| Transistor cycles started in lock, tt | 24 ring cycles in every fb period, error 52 ps falling to 21 ps | right count and sign | `loop`, tt, whole transistor deck, schematic |
| Power at tt, both rails | 24.4 mW (23.6 mW vdd, 0.8 mW vcore) | at most 35 mW | `loop`, tt, whole transistor deck in lock, schematic |
| Phase spacing and duty without mismatch, tt | 104.13 ps each (error 0.014 ps), duty 50.18% | 2 ps and 50 ± 3% apply with mismatch at slow | `loop`, tt, schematic, no mismatch |
| Lock at slow and fast | fast: locked (settling 380 ns, transistor cycles 52 to 31 ps); slow: not locked (settling run locked in 480 ns, but the transistor cycles drift from 52 to 136 ps) | locked | `loop`, slow and fast, two-run form, schematic; on the pending list |
| Phase margin, lock time, jitter, spur, spacing after trim | not measured yet | see the specification | the model and the phases bench are later work |

The transistor loop takes about 56 CPU minutes at tt for the settling time plus 20 held cycles (estimated from its timed 20 ns run), over the 30 minutes a corner that the specification allows, so the loop bench uses the two-run form. The whole transistor run at tt is kept as `python3 -m wimquad.loop --corner tt --form whole`; its result is in the section below.

### Whole transistor loop at tt

The whole transistor deck at tt (every block on transistors, the phases loaded by their samplers and 60 fF) was run once by hand from band 3, vctrl preset at 0.525 V and a 1 ns phase error, with `python3 -m wimquad.loop --corner tt --form whole` on the cells of commit 604f833. It locked: the error stayed within 50 ps from 480 ns on, with no slipped cycle, and over the last 20 held cycles it was -20.9 ps on average and 25.5 ps at worst. The rate was 2.3999 GHz, power 24.4 mW, every spacing 104.1 ps within 0.016 ps, and duty 50.18%. The run took 111,184 time steps and 57.5 CPU minutes. Its lock transient is `doc/plots/lock_tt.png`, and the tuning curves at tt are `doc/plots/tuning_tt.png` (oscillator bench, schematic).

The samplers of that run, a first cut since replaced, read three adjacent phases high in 4 of 20 words, which 50% duty cannot give. The present sampler closes its input window about 63 ps after the clock edge; its block bench reads 1 wrong word in 36 at 3.2 GHz and none in 37 at 2.4 GHz, and its rising and falling apertures differ by 25 ps. The phases bench must settle this before any spacing is trimmed.

Rows that are not met yet, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45 with OSDI, xschem, GNU make, Python 3.11 with numpy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from `signoff run signoff/wimquad.toml` counts as signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Use

On a fresh machine these two commands do all set-up and run:

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, netlists every cell from xschem, runs the oscillator bench and then the transistor loop at the typical corner (band choice, timing run, then the whole run or the two-run form), prints the tuning, lock, power and phase-spacing figures, and writes the tuning and lock plots to `doc/plots/`. It takes about 45 CPU minutes. |
| `make test` | Installs the Python packages and runs the unit tests of the measurement code. |

`bash .ci/run` is the continuous-integration job: it builds the netlists, runs `make test` and then `signoff run signoff/wimquad.toml` over the three corners, and prints `signoff/pending`. `make bench-NAME` runs the block bench `benches/NAME_tb.sp` at the typical corner.

| Folder | Contents |
|---|---|
| `cells/NAME/` | xschem schematic and symbol of each leaf block |
| `cells/wimquad.spice` | hand-written top level with the estimated route loads |
| `benches/` | block testbenches and the behavioural development loop |
| `wimquad/` | bench scripts (oscillator, loop, plots) and the waveform measurements |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

Every schematic under `cells/` is its block's source and is edited in xschem.
