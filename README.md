# SNOLA

SNOLA is a 140 GHz differential low-noise amplifier, sold as hard IP in IHP SG13G2 for D-band backhaul and radar receivers. It takes a 100 Ω differential source, drives a 100 Ω differential load and runs from 2.5 V ± 5 % over −40 to 85 °C. Two cascode stages carry the signal. The first stage resonates its cascode node with a series coil Lx between the common-emitter collector and the common-base emitter, so the common-base device adds less noise and steals less gain. A self-biased ΔVBE reference, rppd-fed mirrors and a sinking common-base rail set every current. Every device is npn13G2, rppd, rsil or cap_cmim. Coils and lines are lumped models with a Q of 12 at 140 GHz and sit outside the core.

## 1 Block diagram

The signal path runs left to right and the bias blocks sit below it.

```
          +------------------------------- snola -----------------------------------+
 inp -----| Cin  Lin    Q1 CE -- Lx -- Q2 CB    Cm  Lm    Q3 CE -- Q4 CB    Cout    |---- outp
 inn -----| input match Le1    stage 1   Ld1    interstage Le2  stage 2 Ld2  output |---- outn
          |     ^ bb1 (rppd feed)   ^ vb2           ^ bb3 (rppd feed)   ^ vb2        |
          |  mirror Qm1          snola_cbias     mirror Qm3                          |
          |     ^ iref1 (PTAT)                      ^ iref3 (flat in temperature)    |
          |  snola_ref: delta-VBE cell fed from its own output vreg, with start-up   |
          +-------------------------------------------------------------- vcc  gnd --+
```

## 2 Files

Each block is one hand-written SPICE subcircuit, listed in the table below.

| File | Contents |
|---|---|
| netlist/snola.spice | Top level: coils, straps, core, reference and common-base bias |
| netlist/snola_core.spice | Q1 to Q4 of both sides, mirrors, DC blocks and decoupling (the drawn core) |
| netlist/snola_ref.spice | ΔVBE reference with start-up, output currents iref1 and iref3 |
| netlist/snola_cbias.spice | Common-base rail vb2 = vcc/2 + VBE with pull-up and stacked sink |
| netlist/coil.spice | Lumped coil, line and strap models |
| netlist/snola_wires.spice | Estimated wire loads of the core until it is drawn |
| bench/*.sp | Testbenches: sp, noise, p1db, power, startup, func, imb, loops |
| meas/ | Reduction of raw files to figures (scikit-rf, spicelib) |
| signoff/snola.toml | Sign-off configuration, with the frozen limits in snola.limits.toml |

## 3 Results

RESULTS_TABLE

## 4 Use

Two commands cover the work.

```
make sim     # every testbench at the typical corner, with its figures
make check   # the tests of the reduction code, then signoff run on every configuration
```

`make setup` builds the Python environment from requirements.txt, and both commands call it. `make lock` copies the frozen limits from the project's shared folder and is for developers only.

## 5 Tools

The project needs the tools below on the PATH or at the given place.

| Tool | Use |
|---|---|
| ngspice 45 | Every simulation |
| IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2 | Device models and their corners |
| Python 3.11 with venv | Reduction code and its tests (packages in requirements.txt) |
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. |
| make, patch | Build steps and the planted faults |

CI (.ci/run) installs the system packages it uses, runs `make check`, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.
