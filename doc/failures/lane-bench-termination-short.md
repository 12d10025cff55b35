# Block runs without the channel short the termination

## What failed

The first clock-delay run fed the pads straight from the bench transmitter, without the channel.
The centre tap vcm settled at 14 mV instead of 0.30 V, and every node behind the pads with it.

## Cause

The channel's 10 nF coupling capacitors are what keep the transmitter's 0 V common mode off the
pads. Without them, each 50 ohm leg and the transmitter's 50 ohm source carry DC from the centre
tap to ground, and the divider's 3.9 kohm cannot hold the tap against 100 ohm.

## Fix

In the block runs that leave the channel out (clock delay, alpha and gain, thresholds) the
transmitter's EMFs sit at vdd/4, the centre tap's own level, so that the legs carry no DC. The lane
runs keep the channel and its coupling, and the transmitter at 0 V.
