# osc-startup: band frequencies read during bias start-up

## 1 Failure

The first band sweep started each point from zero node voltages (uic). Frequencies measured between 12 and 30 ns were up to 15% low against a later window, and low codes gave no edge at all within 30 ns.

## 2 Cause

With uic the bias mirrors start from zero and the tail gates (about 1 pF) charge from a few tens of microamperes, so the ring does not start until 20 to 30 ns into the run.

## 3 Fix

Every point of the vco bench solves the operating point first, with outp and outn held apart by an initial condition, and the ring starts within the first cycle. The bench skips four cycles and measures the next four. At code 0 and vctrl 0.5 V, where the ring starts slowest, the period of cycles 5 to 8 lies within 0.3% of the settled period.

## 4 Run

Scratch decks of donar_osc at tt (schematic), and a single point of the vco deck at code 0, vctrl 0.5 V, tt, over 30 ns.
