# Flow: global routing stopped inside timing repair

## What failed

With the alpha lines' data checks in the constraints and the intermediate RTL of the alpha lines' data checks (its commit is not in this history), the flow bench stopped
in global routing, 23 minutes into the run:

    [ERROR DRT-9419] Inst _18543_ not found in insts_set_
    [WARNING EST-0165] Exception during parasitic update: DRT-9419.

The step failed the same way when it was run again alone from the same clock tree.

## Cause

The repair after global routing works on the headroom path, 5.9 ns short at slow, which sizing
cannot close. In its last passes it went on removing buffers (39) and inserting others (84) along
it, and the router's incremental update then met an instance that it no longer held. The constraints only
decide which moves the repair tries, so the same fault can come back with any change.

## Fix

SKIP_BUFFER_REMOVAL is set, so that timing repair keeps the buffers it finds. Global routing then
ran through from the same clock tree in 11.5 minutes, with the same worst setup path.
