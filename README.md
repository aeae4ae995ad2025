# Talbit

Talbit is the first stage of a 10-bit, 200 MS/s interpolated pipeline ADC on IHP SG13G2, for the IF receiver of a
radio chip. It samples a 0.6 Vppd differential input on a bootstrapped track-and-hold, amplifies it in two
low-gain open-loop amplifiers offset by +V_OFF and -V_OFF, and resolves two bits with one LSB of redundancy in
three gate-weighted StrongARM comparators. Two capacitive interpolators then pass the next stage a pair of residues
whose zero crossings bracket the input. The next stage interpolates between them, so the amplifiers' gain drops out
when A and B match, and the stage needs no high-gain op-amp and no gain calibration ("Design of Interpolated
Pipeline ADC using Low-Gain Open-Loop Amplifiers", section 2.1).

```
 inp ─50Ω─┐                   ┌──────────────┐ oa± ┌────────────┐ ra±  ┌──────────┐
 inn ─50Ω─┤  bootstrapped  h± │ amp A (+VOFF)├──┬──┤ CDAC a     ├─────►│ next     │
          ├─ NMOS T/H ────────┤              │  │  │ m_a : 8-m_a│      │ stage's  │
          │  (C_H per side)   │ amp B (-VOFF)├─┬┼──┤ CDAC b     ├─────►│ amp input│
          │                   └──────────────┘ ││  │ dummies    │ rb±  └──────────┘
          │                             ob±    ││  └─────▲──────┘
          │                     ┌──────────────┴┴─┐     │ sel_a sel_b sel_d
          │                     │ 3 StrongARM,    │ t   │
          │                     │ gate-weighted   ├──►[decoder]──► d (code)
          │                     └─────────────────┘
  bias generator: amplifier and offset currents, vcm (input and residue common mode), vrest (CDAC rest level)
  clock phases ck_trk ck_cmp ck_top ck_bot
```

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, Python 3 with numpy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`.

```
make stage      # the whole stage at typical, with its CPU time
make ci         # what CI runs: tests, the whole sign-off, the open items
```

`.ci/run` installs what is missing and then calls `make ci`. Other targets run one bench at typical (`make th`,
`make noise`, `make startup`, `make amp_dc`), the stage at all five corners (`make corners`) and the mismatch run
(`make mc`). `make layout extract logic model enob` are not built yet and stop with an error.

## How it works

STORY

## Files

| path | contents |
|---|---|
| `circuits/` | one block a file; `talbit_stage.spice` is the top level that the benches include |
| `rtl/talbit_decoder.sv` | sub-ADC decoder; `talbit_decoder_cosim.sv` wraps it for d_cosim |
| `benches/` | ngspice decks, one a figure group, and the shared parts they include |
| `scripts/talbit_measure.py` | numpy figures: reconstruction, best-fit error, window misses, SFDR, noise sum |
| `tests/` | pytest tests of the measurements and of the decoder |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `notes/` | one note for each design failure met on the way, with its cause and fix |
| `doc/design_review.rst` | the review's findings and the runs that cover them |
