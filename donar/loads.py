# =============================================================================
# loads.py  inputs of the blocks a bench leaves out
# =============================================================================

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# -----------------------------------------------------------------------------
# Devices as the blocks draw them
# -----------------------------------------------------------------------------

DIVIDER_CLOCK_PFET = "l=0.15 w=5.52 ad=1.60 as=1.60 pd=11.62 ps=11.62"
DIVIDER_CLOCK_NFET = "l=0.15 w=4.92 ad=1.43 as=1.43 pd=10.42 ps=10.42"
DIVIDER_CLOCK_WIRE = "4f"
PUMP_IBIAS         = "l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
PUMP_IREF          = "l=4 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22"
MONITOR_IBIAS      = "l=2 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58"

# donar_cp's vmid pin is the gate of its hold buffer pair and 5 fF of wire. An ac run of the pin at
# tt, hold off, vctrl at 0.9 V, reads 68 fF (130 fF with hold on).
PUMP_VMID          = "68f"

# The oscillator core's vmid pin reads 103 fF in an ac run of the extracted core at tt. On vctrl
# the node run at ff_cold reads 114 fF for the core's pin and 8 fF for the window monitor's.
OSC_VMID           = "103f"
OSC_VCTRL          = "114f"
MONITOR_VCTRL      = "8f"


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

def divider_clock(clock, vdd, vss):
    """donar_div's clock input: the gates of its three clocked stages as one gate pair, and the
    wire capacitance its schematic carries on clk."""
    return [
        f"xdivp   divq {clock} {vdd} {vdd} {PFET} {DIVIDER_CLOCK_PFET}",
        f"xdivn   divq {clock} {vss} {vss} {NFET} {DIVIDER_CLOCK_NFET}",
        f"cdivclk {clock} {vss} {DIVIDER_CLOCK_WIRE}",
    ]


def pump_inputs(ibias, iref, vmid, vss):
    """donar_cp's iref and ibias diodes and its vmid pin."""
    return [
        f"xcpiref {iref} {iref} {vss} {vss} {NFET} {PUMP_IREF}",
        f"xcpbias {ibias} {ibias} {vss} {vss} {NFET} {PUMP_IBIAS}",
        f"ccpvmid {vmid} {vss} {PUMP_VMID}",
    ]


def monitor_input(ibias, vss):
    """donar_vmon's ibias diode."""
    return [f"xvmbias {ibias} {ibias} {vss} {vss} {NFET} {MONITOR_IBIAS}"]


def oscillator_vmid(vmid, vss):
    """donar_osc's vmid pin."""
    return [f"cosvmid {vmid} {vss} {OSC_VMID}"]


def vctrl_inputs(vctrl, vss):
    """donar_osc's and donar_vmon's vctrl pins."""
    return [
        f"cosvctrl {vctrl} {vss} {OSC_VCTRL}",
        f"cvmvctrl {vctrl} {vss} {MONITOR_VCTRL}",
    ]
