# pll-fb-port: donar_pll did not bring fb out to its logic

## 1 Failure

The datasheet's table of nets between donar_pll and donar_ctrl (section 3) joins fb, the divider output, to fb_clk of donar_ctrl, which clocks the search's feedback count and the watchdog. donar_pll did not carry that net out: fb was internal to the top, the output of xdiv and the fb input of xpfd. A chip top that instantiates donar_pll and donar_ctrl by their ports had no net to give fb_clk, so the band search would race 16 reference edges against nothing and the watchdog would never run, at any corner.

## 2 Cause

Every deck that closes a loop around the logic (the loop bench, the search and relock runs of `make search`, the model's cold start and the logic bench) clocked fb_clk from the hierarchical node xpll.fb, and donar_pll_model read fb inside itself in the same way. No bench joined donar_ctrl to the top through its ports, so the missing port passed every run. tests/test_pll_ports.py now reads the datasheet's net table and the port lists of both tops, and the deck of each of those runs, and at 8c4923f it failed with fb missing from donar_pll's ports and fb_clk on xpll.fb in all five decks.

## 3 Fix

fb is a port of donar_pll and of donar_pll_model, after clk_out, and every deck joins fb_clk to it by that net. No buffer was put on the port, so the detector's fb edge is the one the lock rows were measured with: the detector and donar_ctrl's fb_clk pin, 5 fF in all in the loop bench (cpin_fb). The netlist of each run is the same circuit as before, with fb renamed from xpll.fb to fb.

## 4 Runs

The loop bench at tt (`signoff sim signoff/donar.toml loop --corner tt`, extracted core, schematic blocks) on the fix gave the same figures as the clean-clone CI run at 66a4b0d: lock_error_ps 0.359, power_mw 5.731, settle_error_pct 10.0, overshoot_error_pct 16.64 and lock_assert_ns 540.4 in both, in 786 CPU s. The model bench at tt gave cold_start_lock 2100 ns, relock 625 ns, bandwidth 5.550 to 8.576 MHz, phase margin 60.0 deg and jitter 7.346 ps, as in that CI run, and the logic bench gave 283 checks with no failure and no unknown output after reset. The other corners are run by CI.
