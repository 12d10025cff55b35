# Bus names break wrdata

## What failed

`wrdata` of `v(d<0>)` in a `.control` block wrote no file, and ngspice printed "0: No such file or
directory".

## Cause

In ngspice's control language `<` and `>` redirect input and output, so `v(d<0>)` was read as a
redirection from a file named `0>)`.

## Fix

The lane bench names the nets that it saves without angle brackets: the bench nets that reach the
receiver's buses are `d0` to `d11`, and the comparator outputs inside the front end are `qe1` to
`qe7` and `qo1` to `qo7`. Block ports keep the architecture's bus names.
