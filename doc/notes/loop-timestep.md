# loop-timestep: trapezoidal integration stops the ss_hot loop

## 1 Failure

The transistor loop at ss_hot stopped 195.6 ns into the closed-loop run with "Timestep too small" (time step 2.5e-23 s), naming the pump's icp2 control node (`signoff sim signoff/donar.toml loop --corner ss_hot`). The same deck with a higher iteration limit (itl4 = 50) stopped at the same time.

## 2 Cause

The named node is a static inverter output, so the stop is a failure of the trapezoidal rule's step control on a fast edge somewhere in the loop, not a fault of the pump. It depends on the exact time points, and a 15 ps step bound or the gear method both ran past it.

## 3 Fix

The loop bench runs its presets and its closed loop with `method=gear` at the 20 ps step bound, so the presets and the loop share one integration method. Gear took about the same number of time points as trap on the first 210 ns of the ss_hot deck. The other benches keep trap.

## 4 Run

The ss_hot closed-loop deck of the loop bench, first 210 ns, run directly in ngspice four ways: trap, trap with itl4 = 50, gear, and trap with a 15 ps bound (schematic).
