# raksrc

raksrc is a wide-tuning differential ring VCO hard block in SKY130 (1.8 V devices): the on-chip
stimulus source of a six-port reflectometer on a microwave permittivity sensor chip. It is to
tune from 0.45 GHz to 1.5 GHz at the worst corner after extraction, with a 0.2 to 1.4 V control,
a 1.62 to 1.98 V supply and -20 to 85 C, and drives the six-port input (100 ohm differential,
200 fF per side) through a CML buffer. The ring has three inverting sense-amplifier delay cells
(after Li, *Circuit Modules for Six-Port Reflectometer on Chip*, 2008, Chapter Two).

This is the first cut: every block in transistors, simulated from the SPICE netlists (wire-load
capacitors stand in for wiring). Nothing is drawn yet; the rows that the specification takes
after extraction are judged on the schematic until the ring core is laid out.

## Block diagram

```
            +------------------------------- raksrc ---------------------------------+
 vctl ----->| vi: vctl/3 - offset -> R_vi -> I_vi    bias: I_T = 5 I_vi + 35 uA      |
            |  (op-amp, NMOS pass,     ----------->  a stage (vbn, vbnc), latch 0.4 I_T|
 iref ----->|   cascoded PMOS out)    <-- ioff,      (vbl), load replica (vbp, swing  |
            |                             op-amp     0.5 V), buffer unit (vbb),       |
 en ------->|                             bias       enable inverters (en -> enb)     |
            |                                          |  bias lines live while en low |
            |                                          v                               |
            |   ring: dcell1 -> dcell2 -> dcell3 -> (back to dcell1, wired straight)  |
            |         start kick on stage 1 (enb)     |                               |
            |                                          v o3p, o3n                      |
            |   cmlbuf: pre-driver -> degenerated CML pair, 6 mA ----------------------+--> outp, outn
            +--------------------------------------------------------------------------+     100 ohm diff,
                                                                                             200 fF a side
```

Cells, one subcircuit a file in `cells/`: `dcell`, `ring`, `opamp`, `vi`, `bias`, `cmlbuf`, and
the top `raksrc` (ports vdd vss vctl iref en outp outn). Benches in `benches/`, their measurement
code in `raksrc/measure.py` and `raksrc/benches.py`, its tests in `tests/`.

## Results

RESULTS_TABLE

## Commands

On a fresh clone:

    make sim     # the VCO at the typical corner: the tune bench through signoff, then its tuning table
    make test    # pytest, then signoff run signoff/raksrc.toml, then the pending list

Both install the Python packages they need (`requirements.txt`). `.ci/run` runs `make test`.

## Tools the project needs

ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`,
GNU make, and `signoff`, the project's sign-off command (`signoff help`). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list, `signoff/pending`, which `make test` prints after every run.

## Documents

- *raksrc review table* (in `docs/`): the plan's design review DR1 to DR9 and the second
  review's cases, the test or run that answers each, and its status.
- *Design failures met on the way* (in `notes/`): each design failure, its cause and its fix.
- The tuning curve at the typical corner (`docs/tuning_tt.png`), made by `raksrc/plots.py` from a
  tune run.
