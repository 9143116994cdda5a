# Mode changes of the whole circuit

The modes bench (`benches/modes.sp`, measurements in `benches/modes.inc`) runs the whole circuit, with the drawn doubler, drivers and comparator extracted and the sequencer's RTL through d_cosim, through the mode changes that the three regulation benches leave out. Its rows are in `signoff/include/modes.toml`, and `make modes` runs them at tt, ss_cold, ff_hot and ff, 1.98 V, -40 C (`signoff/crossings/alfpump_modes.toml`). The configuration stays out of CI: at the sign-off numerics the 26 regulate runs of the locked rows take most of CI's 120 minutes on 8 cores, and the 16 modes runs would add about five CPU-hours more, so they are a make target whose results are recorded here.

## Cases

| Case | Parameter | What it does |
|---|---|---|
| Reference late | `ref_delay` = 0, 2 us, 10 us | The reference starts its 200 ns rise that long after PD release, 10 uA load |
| Clock late | `clock_delay` = 10 us | The clock starts 10 us after PD release, 10 uA load |
| Pull-down | `pulldown` = 1 | Regulation after READY at no load, a 0 to 10 uA step at 4.5 us, VOUT pulled to 2.0 V through 20 ohm from 7.0 to 7.3 us, then PD raised once VOUT has been back in its band for 1 us |

## Runs made

None of these runs is on the final commit. They come from `signoff sim` runs while the control was being built, one thread each, and the table names the state of the design in each. "Level trip" is the level comparator's trip, 1.44 VDD in the first runs and 1.455 VDD later, and "window" is where the recovery's junction figure starts.

| Case | Corner | Design state | VOUT at READY | READY after release | Lowest VOUT - VDD | Peak junction | Toggle errors |
|---|---|---|---|---|---|---|---|
| Reference 0 us late | tt | trip 1.44 VDD | 3.020 V | 1.85 us | -19 mV | 244 mV | 0 of 31 |
| Reference 10 us late | tt | trip 1.44 VDD | 3.020 V | 11.85 us | -19 mV | 244 mV | 0 of 31 |
| Reference 2 us late | ff_hot | trip 1.455 VDD | 3.022 V | 3.35 us | -26 mV | 301 mV | 0 of 18 |
| Clock 10 us late | tt | trip 1.455 VDD | 3.017 V | 11.85 us | -25 mV | 233 mV | 0 of 31 |
| Clock 10 us late, reference 2 us late | ff_hot | trip 1.455 VDD | 3.022 V | 11.25 us | -27 mV | 301 mV | 0 of 18 |

In every late case READY stayed at 0 V until the first low decision had ended, and HIGHQ stayed under 0.5 mV.

| Pull-down | tt | ss_cold | ff_hot | ff, 1.98 V, -40 C |
|---|---|---|---|---|
| Design state | trip 1.44 VDD, window from the pull | trip 1.455 VDD, window from the first decision | trip 1.455 VDD, window from the first decision | trip 1.44 VDD, window from the first decision |
| Kick edges in regulation | 0 | 0 | 0 | 0 |
| Lowest VOUT after the 0 to 10 uA step | 3.000 V | 3.001 V | 2.998 V | 3.000 V |
| Recovery from the release to 2.85 V | 1.01 us | 2.07 us | 0.66 us | 0.81 us |
| Peak junction in the recovery window | 827 mV | 604 mV | 313 mV | 278 mV |
| Peak junction on the pull edge | in the window | 747 mV | 258 mV | 202 mV |
| Toggle errors | 0 of 68 | 0 of 144 | 0 of 44 | 0 of 50 |
| Charge returned into VDD at PD entry | 112 pC | 148 pC | 82 pC | 95 pC |
| Peak current into VDD at PD entry | 3.5 mA | 4.2 mA | 2.9 mA | 4.0 mA |

The 827 mV at tt and the 604 mV at ss_cold are the plate that was high when the pull began: its transfer switch stops near VDD plus a threshold while its well follows VOUT down to 2.0 V, and the bias lasts until the next toggle takes that plate's bottom plate down (`doc/notes/modes-pull-edge-junction.md`). The recovery window has since been moved to start at the first toggle after the pull, which these runs predate, so the recovery figure of the present bench has not been taken at any corner. An earlier form of the planted fault, which fed the sequencer HIGH through the phase block's port, was run on the reference 2 us late at tt: READY rose 0.25 us after release with VOUT at 1.80 V. The planted fault in CI ties the qualifying NAND's SEEN input to VDD and is aimed at the phase bench's own late-reference case (`phase_early_high`), a block bench of a few minutes.
