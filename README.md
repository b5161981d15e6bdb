# SICMO-TANDEM

SICMO-TANDEM is the controller and power stage of a single-inductor converter in
IHP SG13G2. From one 1.6 to 2.0 V cell and one 4.7 uH inductor it makes 1.20 V
(buck output VOUTA) and 3.00 V (boost output VOUTB) at 2 MHz. Every cycle runs
phase 1, then 2-1 or 2-2, then 3, then 4, so energy keeps flowing through the
inductor on both sides of the load-balance boundary. A freewheeling-current loop
sets the inductor peak, and each output is regulated by its own latched
comparator. The analog blocks are hand-written SPICE in sg13_hv MOS, rppd and
cap_cmim; the phase sequencer is SystemVerilog, co-simulated in ngspice through
d_cosim with Verilator.

```
 VIN ──┬──────── SW1 (P) ──┐                     ┌── SW5 (P) ──────────────── VOUTB 3.0 V
       │                   LX1 ───── L ───── LX2 ┤
       │                   │                     ├── K4 ── SW4 (N) ────────── VOUTA 1.2 V
       │           PGND ── SW2 (N)   PGND ── SW3 ── K3
       │  peak_sensor ◄── SW1 replica       fw_core ◄── SW3 replica
       │       │ vps                          │ Rp ─► integrator ─► vc (clamped)
       │  peak_comparator (vps vs vc) ─► pk
       │  output_comparator x2 (divider, trim, slope ramp vs VREF) ─► a_ok, b_ok
       │  zcd (LX1 vs VIN, LX1 vs PGND) ─► zh, zl
       │                                      ▼
       │              sequencer (64 MHz, VOA = VOUTA supply)
       │                                      │ en1..en5, p4, arms, ramp enables
       └── VDDA, VDRV ── level shifters ─► dead-time delays ─► tapered drivers ─► SW1..SW5
```

## Results

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a machine that has the tools below:

```
make sim     # the converter at typical, 10/10 mA: prints its output errors and efficiency
make test    # what CI runs: unit tests, then signoff on each configuration in signoff/
```

The project needs these tools on the PATH: `signoff` (the sign-off command,
which judges every row of the specification), ngspice 45 with d_cosim and
`vlnggen`, Verilator, Icarus Verilog, Python 3 with NumPy, and the IHP SG13G2
kit under `$PDK_ROOT`. `make` builds the sequencer library for d_cosim from
source with `vlnggen`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Run time

RUN_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, and the top level `tandem.spice` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model, its control-law sweep and the self-checking logic bench |
| `benches/` | ngspice decks, the command benches and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the planted faults |
| `doc/` | the design review and the design notes |
