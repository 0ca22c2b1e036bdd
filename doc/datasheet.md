# SNOLA 140 GHz differential LNA, datasheet

## 1 Description

SNOLA is a two-stage differential cascode low-noise amplifier for 140 GHz in IHP SG13G2. The first stage resonates its cascode node with a series coil Lx between the common-emitter collector and the common-base emitter, so the common-base device adds less noise and steals less gain. The second stage is a plain cascode tuned above the first to flatten the band. A self-biased ΔVBE reference sets every current, through rppd-fed diode mirrors for the common-emitter bases and a sinking rail vb2 = vcc/2 + VBE for the common-base bases. Coils and lines are lumped models with a series Q of 12 at 140 GHz and lie outside the drawn core.

Every figure in this datasheet comes from the schematic, with estimated wire loads and modelled strap inductance. The core is not drawn yet, so no figure is extracted, and the behavioural model is not built yet.

## 2 Ports

The ports of the top-level subcircuit snola are listed below. The RF ports are AC-coupled on chip.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | RF input, 100 Ω differential |
| outp, outn | out | RF output into 100 Ω differential |
| vcc | supply | 2.375 to 2.625 V |
| gnd | supply | Ground and substrate |

## 3 Devices and passives

The stage devices and the main passives are given below, at the values in netlist/snola_core.spice and netlist/snola.spice.

| Item | Value | Note |
|---|---|---|
| Q1, Q2 (stage 1) | npn13G2, 2 emitters, 2.5 mA a side | two emitters halve the tank capacitance of four |
| Q3, Q4 (stage 2) | npn13G2, 2 emitters, 2.9 mA a side | fT 338 GHz at tt against 285 GHz for four emitters |
| Lin, Le1, Lx, Ld1 | 62, 20, 72, 53 pH | stage-1 tank near 131 GHz, loaded Q 2.9 |
| Lm, Le2, Ld2 | 120, 20, 30 pH | stage-2 tank near 152 GHz, loaded Q 2.8 |
| Cin, Cm, Cout | 370, 18, 12 fF | stage-2 load line 180 Ω a side |
| Common-base rails | 2.2 pF a stage behind 20 Ω rsil | bases reach them through 5 µm straps |

## 4 Operating conditions

The amplifier is judged at the five corners below, with the kit's HBT, rppd and MIM corner sections.

| Corner | Process | vcc (V) | Temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 2.5 | 27 °C | typ |
| slow_hot | ss | 2.375 | 85 °C | wcs |
| slow_cold | ss | 2.375 | −40 °C | wcs |
| fast_cold | ff | 2.625 | −40 °C | bcs |
| fast_hot | ff | 2.625 | 85 °C | bcs |

## 5 Performance

PERFORMANCE

## 6 Bias

BIAS

## 7 Curves

The curves below come from `make plots`, which runs the sp and noise testbenches on the schematic at tt and plots them with doc/plot_curves.py.

![S-parameters and noise figure at tt](curves_tt.png)

## 8 Open items

OPEN
