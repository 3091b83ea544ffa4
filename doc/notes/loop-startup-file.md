# loop-startup-file: command benches ran without the PDK's compatibility mode

## 1 Failure

After the vco bench moved onto the shared ngspice runner, the same netlists at tt gave a lowest frequency of 383 MHz instead of 371 MHz, the 1.0 GHz code moved from 19 to 17, and the least band overlap fell from 85.7% to -2.2% (`signoff sim signoff/donar.toml vco --corner tt`). The loop bench's presets had used the same runner from the start.

## 2 Cause

The runner wrote a `.spiceinit` holding only `set num_threads=1` beside each deck. ngspice reads that file in place of the start-up file that signoff provides through SPICE_USERINIT_DIR, which also sets `ngbehavior=hsa`, the compatibility mode that the PDK's models expect. The decks were then read under other rules.

## 3 Fix

The runner writes no start-up file, so every command bench runs under signoff's, and each deck still sets one thread in its control block. Every loop figure recorded before the fix was discarded and the loop bench was run again at all three corners.

## 4 Run

The vco bench at tt before and after the runner change, with identical decks, headers and netlists (schematic).
