# The settle row held with the share crossing swapped

## What failed

With the share switches of every bank unit wired straight (tests/faults/share_crossing.patch), the
model bench at tt measured a realised alpha of minus code/8, yet the settle row was met at 1,349
words. The loops had come to rest at alpha 5 and tap 2 on a closed eye, and the PRBS check then
ended in check_timeout (model bench, tt, schematic).

## Cause

The bench took the settle words from the sequencer's register whenever adaptation had ended without
adapt_timeout. Sign-sign loops can rest on a closed eye, so the end of adaptation alone says nothing
about whether alpha and tap reached working values.

## Fix

Alpha and tap count as settled only in a training that locks. The training runner restarts training
after a failure flag, as the system's firmware would, until it locks or 65,536 words from reset have
passed, and settle words count from reset over every attempt. Without a lock the bench prints every
word run, which fails the row. With the fault the tt run now gives 66,506 words in 9 attempts, and
the fault-free run still gives 1,817 words in one.
