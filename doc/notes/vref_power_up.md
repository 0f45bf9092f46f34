# VREF buffer power-up

## What was seen

At tt, with VREF starting from 0 V and the buffer enabled at 100 ns, VREF stayed near 0.4 V for about 600 ns and was still 12.7 mV under VREF_IN at 1.59 us. That first cut had the Miller capacitor wired straight to the first-stage output, which is pulled to VDD while the buffer is disabled, and a source follower from VDD (gate on VREF_IN) that lifted VREF to one threshold under VREF_IN at enable.

## Cause

The output can only rise as fast as the 1 uA tail recharges Cc (about 0.85 V/us with 1.2 pF). The follower's jump was coupled through Cc onto the first-stage output, which turned the output PMOS off until the tail had discharged Cc again, so it saved nothing. The same recharge cost about 0.5 us at every enable, because the disable pull-up left Cc at VDD minus VREF.

## Fix

- A PMOS switch (gate driven by a local inverter of en) now opens Cc while the buffer is disabled, so Cc keeps its operating charge between scans. Enable from a held VREF settles within 2 mV in 128 ns (ss_cold) to 207 ns (ff_hot).
- The follower was removed.
- A cold start from 0 V is still slew-limited and takes more than 1 us. The first scan after power-up must therefore be treated as a warm-up, or the tail current must be raised during the wait.
