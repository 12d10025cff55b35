# Sizing tables

- `tables/nmos_<corner>.csv`, `tables/pmos_<corner>.csv`: gm/ID, ID/W, ft, gm/gds, Vth and total Cgg against |VGS| for L = 0.13, 0.2, 0.3 and 0.5 um at |VDS| = 0.6 V, source and body at the rail.
- `tables/pmos_pair_<corner>.csv`: the same for a PMOS with its gate at 0.30 V, its source at 0.30 V + |VGS| and its body at vdd, as in the comparator input pairs.
- `tables/caps_<corner>.csv`: gate capacitance per um of width with the device on and off, and drain junction capacitance per um at 0, 0.3 and 0.6 V of reverse bias.
- `tables/switch_<corner>.csv`: on-resistance times width of an NMOS switch (gate at vdd) and of transmission gates with Wp = Wn and Wp = 2 Wn, at source levels of 0.15 to 0.60 V.
- `tables/inv_<corner>.csv`: delay and output transition of sg13g2_inv_1, _2 and _4 at fan-outs of 1, 4 and 16 and at 10, 50 and 200 fF, for input edges of 40 and 120 ps (10-90%).

The corners are tt (mos_tt, 27 C, 1.2 V), slow (mos_ss, res_wcs, cap_wcs, 125 C, 1.14 V) and fast (mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V). `python3 sizing/sweep.py` rebuilds every table in about 50 s on one core, and `--corner tt` limits it to one corner. It exits non-zero when ngspice fails or prints something it cannot read.

## How the figures are taken

- Every MOS figure comes from the PSP operating point of one device (w=1u, ng=1 for the gm/ID tables, w=10u, ng=1 for capacitance). PSP reports the overlap and fringe capacitance (cgsol, cgdol) apart from the intrinsic cgg, so the tables add them. The ft column is gm over 2 pi times that total.
- The sweep checks the model's gm against the slope of its own ID curve in strong inversion and stops if they differ by more than 5%. The pair table is exempt because its source moves with the sweep.
- The PMOS pair at a 0.30 V gate carries 0.2 to 0.5 V of back bias over the useful range, which lifts |Vth| to about 0.47 V at tt. Expect moderate inversion at |VGS| near 0.5 V.
- Junction capacitance is the model's cjd with as/ad left at 0, so it includes the kit's default diffusion length (z1 = 0.34 um) and its perimeter. A multi-finger device with shared drains has less per um.
- Switch resistance is 1 mV over the current through a w=10u, l=0.13u device with its drain 1 mV above its source. The PMOS of a transmission gate adds little below a 0.45 V source level.
- Inverter delay runs from the input crossing vdd/2 to the output crossing vdd/2. Rise and fall name the output edge. A fan-out of N is N copies of the same cell.

## Reading a table

`sweep.read_table(path)` returns the rows as dicts and raises on a file that does not come from the sweep, a short row or a field that is not a number. `sweep.lookup(rows, length, key, value, want)` interpolates one column against another at one length, for example the ID/W at gm/ID = 15 for L = 0.13 um.
