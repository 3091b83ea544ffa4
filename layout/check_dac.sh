#!/bin/sh
# ==== check_dac.sh : DRC and LVS of donar_osc_dac ==========================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/layout-dac
tech=$PDK_ROOT/sky130A/libs.tech
rm -rf "$run"
mkdir -p "$run"
cd "$run"

# ---- reference sub-netlist --------------------------------------------------
python3 - "$root/build/xschem/donar_osc.spice" <<'EOF'
import sys
text = open(sys.argv[1]).read().replace("\n+", " ")
names = {"XMB", "XMD_BASE", "XMDCAS_B", "XMDCAS_M", "XMEN_B"}
for prefix in ("XMD", "XMDCAS", "XMS", "XMSD", "XMSI_N", "XMSI_P"):
    names |= {f"{prefix}{bit}" for bit in range(6)}
lines = [line for line in text.splitlines() if line.split() and line.split()[0] in names]
if len(lines) != len(names):
    sys.exit(f"reference: {len(lines)} of {len(names)} devices found")
with open("dac_ref.spice", "w") as out:
    out.write("* donar_osc_dac reference\n")
    out.write(".subckt donar_osc_dac sum vcas vdac ibias enb band0 band1 band2 band3 band4 band5 vdd vss\n")
    out.write("\n".join(lines) + "\n.ends\n")
EOF

# ---- draw, Magic DRC, GDS, extraction ---------------------------------------
cat > run.tcl <<EOF
source $root/layout/dac.tcl
draw_dac
load donar_osc_dac
select top cell
puts "BBOX [lmap v [box values] {expr {\$v * 0.005}}]"
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "MAGIC_DRC [drc list count total]"
gds write donar_osc_dac.gds
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o donar_osc_dac.spice
exit
EOF
magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" run.tcl > magic.log 2>&1
grep "^BBOX" magic.log
magic_drc=$(sed -n 's/^MAGIC_DRC //p' magic.log)
echo "Magic DRC: ${magic_drc:-missing}"

# ---- KLayout deck -------------------------------------------------------------
# The deck runs no rule group unless each is switched on.
klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input=donar_osc_dac.gds \
    -rd report=klayout.xml -rd topcell=donar_osc_dac -rd top_cell=donar_osc_dac \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > klayout.log 2>&1
klayout_drc=$(python3 -c "
import xml.etree.ElementTree as E
print(len(E.parse('klayout.xml').getroot().find('items')))")
echo "KLayout DRC: $klayout_drc"

# ---- netgen LVS ---------------------------------------------------------------
# The array's dummies have every terminal on vss and are dropped as shorted.
cat > setup.tcl <<EOF
source $tech/netgen/sky130A_setup.tcl
ignore shorted sky130_fd_pr__nfet_01v8
EOF
netgen -batch lvs "donar_osc_dac.spice donar_osc_dac" "dac_ref.spice donar_osc_dac" \
    setup.tcl lvs.out > netgen.log 2>&1
lvs=$(grep -h "^Final result" -A1 lvs.out | tr '\n' ' ')
echo "LVS: $lvs"

# ---- verdict --------------------------------------------------------------------
if [ "${magic_drc:-x}" = 0 ] && [ "$klayout_drc" = 0 ] \
    && grep -q "Circuits match uniquely" lvs.out && ! grep -q "Property errors" lvs.out; then
    echo "PASS"
else
    echo "FAIL"
    exit 1
fi
