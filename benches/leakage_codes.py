#!/usr/bin/env python3
"""leakage_codes: array leakage, VSL and the loop's current at every trim code, for the datasheet.

A command bench (signoff/wisp.toml, bench leakage_codes; no row names it, so CI does not run
it): `signoff sim signoff/wisp.toml leakage_codes --corner ff` (make leakage-codes). It runs the
standby bench's own steps (benches/standby.py): the lone cells' decay, which sets the hold, then
the search step's hold of the 16 x 16 array at each code 0..7 in turn, and the array with the
source line grounded. Prints, for each code N: leak_codeN_na, vslN_mv, loopN_ua, lostN (cells
that lost their value), and leak_gnd_na; it fails as standby.py fails (a run that does not end,
a figure not read, VSL not settled within the budget).
"""
import standby


def main():
    vfail, decay_us = standby.decay()
    hold_us = standby.SETTLE_BUDGET_US + decay_us
    print(f"hold_us = {hold_us:.3f}")
    for code in range(8):
        step = standby.search_step(code, hold_us)
        if step["settle_us"] > standby.SETTLE_BUDGET_US:
            standby.fail(f"VSL took {step['settle_us']:.2f} us to settle at code {code}")
        print(f"leak_code{code}_na = {step['leak'] * 1e9:.2f}")
        print(f"vsl{code}_mv = {step['vsl'] * 1000:.1f}")
        print(f"loop{code}_ua = {step['loop'] * 1e6:.4f}")
        print(f"lost{code} = {step['lost']}")
    leak_gnd, _ = standby.grounded(0)
    print(f"leak_gnd_na = {leak_gnd * 1e9:.2f}")


if __name__ == "__main__":
    main()
