# loop-relock-pair: the model's slowest relock pair on the transistor loop

## 1 Run

The model bench judges relock over every ordered pair of modes N = 6 to 10 at four release phases,
on the fitted behavioural model. The relock bench of `make search` takes the slowest of those pairs
at its corner and runs it once on the whole transistor loop, with donar_ctrl through d_cosim
driving hold, en, band, ratio and icp.

The pair is chosen as follows. The model is fitted at the corner, its co-simulated logic searches
the band of each mode from cold start, and the codes it keeps are the stored codes. The model then
relocks every ordered pair from those codes, and the pair with the longest relock over its release
phases is taken.

The transistor run starts from reset in the first mode of the pair. Both codes are written valid
into their BAND registers through the register port before the bias wait ends, so the logic
releases on the stored code without a search. The mode bus changes to the second mode 1.2 us after
reset, on the first point a quarter cycle after a reference rise (1222.7 ns), which is well after
lock is flagged. The run goes on 1.1 us past the change. The run settings are listed in the table
below.

| Setting | Value |
|---|---|
| reset released | 20 ns |
| BAND writes (from, to), then CONTROL | sampled at 45.2, 65.2 and 85.2 ns |
| mode change | 1222.7 ns |
| end of run | 2322.7 ns |
| time step bound, tolerances | 20 ps, trap, xtrtol=7, as the loop bench |

Relock is measured as the model measures it, from the mode change to the last of 16 reference
cycles after which the phase error stays within 50 ps to the end of the run. The model times its
cases from a write half a cycle after a reference rise, and the transistor run from a change a
quarter cycle after one. The logic takes the mode on the fourth rise in both, so the transistor
figure carries 2.5 ns more latency than the model's. The bench also checks the logic's flags: lock
high from its first rise up to the change, lock raised again after the change and held to the end,
lol low at the end, cal_fail never raised, and exactly one release of div_rst on each side of the
change. It exits with an error when the run stops early, the relock does not settle within the run
or one of those checks fails.

## 2 Result at tt

The run was made at 40fcecd, before the vmid fix in donar_bias (schematic blocks, extracted
oscillator core). The logic's search in the model kept codes 5, 9, 13, 19 and 24 for N = 6 to 10.
The model's worst relock by pair ranged from 485 ns (9 to 8) to 585 ns. Three pairs gave 585 ns,
N = 6, 7 and 8 to 9, within 34 fs of each other, so the bench took N = 8 to 9 on a rounding
margin. The model's relock times fall on the reference cycle, and such ties can be expected at
other corners too. The figures of the run are given in the table below.

| Figure | Value |
|---|---|
| pair, codes | N = 8 to 9, codes 13 and 19 |
| relock, model (worst of four phases) | 585 ns |
| relock, transistor loop | 557.5 ns |
| first lock flag, from the end of reset | 810.6 ns |
| lock flag again, from the change | 687.9 ns, held to the end |
| greatest error over the last 16 cycles | 3.4 ps |
| band code at the change, at the end | 13, 19 |
| div_rst releases before, after the change | 1, 1 (350.6 ns, 1330.6 ns) |
| lol at the end, cal_fail seen | 0, 0 |
| cpu_s | 1026 |

The logic took the new mode 37.9 ns after the change and released the loop 70 ns later. The first
phase error after the release was -269 ps (fb early), its peak -387 ps 110 ns later, and it
stayed within 50 ps from 407.5 ns after the change, so the transistor loop relocked 27.5 ns
sooner than the model's worst phase and within the specification's 800 ns. Of the 1026 CPU
seconds, the transistor run took about 810 s and the fit and the model runs the rest.

## 3 Command

`make all`, then `signoff sim benches/search.toml relock --corner tt`, on a machine shared with
five other ngspice runs (17 min 11 s of wall time).

## 4 With vmid buffered

The relock bench was run again at the three corners once donar_bias drove vmid through its buffer
from a divider of its own (note bias-vmid-buffer), at 25838d9 with `signoff sim
benches/search.toml relock --corner tt,ss_hot,ff_cold -j 3` (schematic blocks, extracted core,
beside three loop bench runs). The search bench of `make search` was not run again on this
design. The figures are given in the table below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pair, codes | N = 8 to 9, 13 and 19 | N = 7 to 6, 14 and 8 | N = 7 to 6, 4 and 1 |
| relock, model (worst of four phases) | 585 ns | 665 ns | 525 ns |
| relock, transistor loop | 487.5 ns | 647.5 ns | 497.5 ns |
| lock flag again, from the change | 627.9 ns | 747.9 ns | 677.9 ns |
| greatest error over the last 16 cycles | 3.5 ps | 17.8 ps | 4.8 ps |
| lol at the end, cal_fail seen | 0, 0 | 0, 0 | 0, 0 |
| cpu_s | 878 | 845 | 946 |

At every corner the transistor loop relocked the model's worst pair within the specification's
800 ns and sooner than the model's worst release phase, so the model's relock rows are not
optimistic for that pair. At tt the relock fell from 557.5 ns to 487.5 ns with the firm vmid.
