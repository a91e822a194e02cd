# Cerlatch read path and icsize

This project builds two things for SRAM periphery designers on IHP SG13G2.

- `icsize`, a Tcl sizing tool that picks each MOS device by drain current,
  fixed-normalized inversion coefficient and channel length, after Binkley's
  *Tradeoffs and Optimization in Analog CMOS Design*.
- A replica-bitline self-timed read path, drawn on SG13G2 with the kit's
  `sg13_lv_nmos` and `sg13_lv_pmos`: a 16 x 16 array of the project's own 6T
  cell, a replica column and detector, StrongARM sense amplifiers and
  precharge, sized by the tool.

What is built so far is the bit cell and a 4 x 4 tile of it. The open items
of the specification are listed in `signoff/pending`.

## Set-up and use

On a fresh machine of the project's kind, two commands do all the set-up.

    make          # draws every layout, checks and extracts every netlist,
                  # and prints the bit cell's figures at the five corners
    make test     # unit tests, the whole sign-off run and the project's checks

`.ci/run` runs `make test` with an empty HOME and prints the open items.

## Tools the project needs

The machine provides ngspice 45, KLayout, Magic, Netgen, Tcl 8.6 with
tcllib, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
`.ci/run` installs Tcl and tcllib from Debian where they are missing and
stops with a message when a chip tool is missing.

The project also needs `signoff`, the machine's sign-off command.
`signoff run signoff/read_path.toml` is the project's sign-off. It runs the
kit's DRC, Magic and Netgen LVS, extraction and every bench of the
specification on the extracted netlists. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | schematics of the cells, and the writers of the regular ones |
| `layout/` | KLayout generators of the cells, placing SG13_dev PCells |
| `benches/` | ngspice benches that signoff runs |
| `signoff/` | the sign-off configuration, the locked specification and the open items |
| `scripts/` | Tcl helpers of the project's own checks |
| `tests/` | unit tests, own checks, their inputs in `tests/cases/` |
| `doc/` | user guides and the design review table |
