# zcs: damper latch missed the trip pulse

**Seen.** In a 20-period run at tt one off phase ended with LX ringing at about
15 MHz for the rest of the period: the damper never turned on.

**Cause.** The damper was an SR latch set by the self-timed trip pulse. The pulse
ends a few gate delays after the PON latch flips, which was too short to set a
second latch reliably.

**Fix.** The damper is now a plain gate, on while NG, PON and the pending off
phase are all low. It needs no pulse, turns on at reset, in skipped periods and
after any PON reset, and stays off from NG rising until the next trip.
