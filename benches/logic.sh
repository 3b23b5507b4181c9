#!/bin/sh
# logic bench: the frame logic's reset test and self-checking sequence in Icarus, and the
# reset of the kit-cell acquisition netlist on transistors
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -o "$out/logic_tb.vvp" rtl/yelsa_pkg.sv rtl/yelsa_ctrl.sv rtl/yelsa_prescaler.sv benches/logic_tb.sv
vvp -n "$out/logic_tb.vvp" > "$out/logic_tb.log"
grep "^FAIL" "$out/logic_tb.log" || true

# a figure that is missing or not a whole number stops the bench
figure() {
    value=$(sed -n "s/^$1 = //p" "$2")
    case "$value" in
        ''|*[!0-9]*) echo "logic: no '$1' figure in $2" >&2; exit 1 ;;
    esac
    echo "$value"
}

rtl_unknowns=$(figure reset_unknowns "$out/logic_tb.log")
rtl_failures=$(figure rtl_failures "$out/logic_tb.log")

# acquisition netlist: after reset it holds the dividers and the detector clear, with every
# output at a rail
cat > "$out/acq_reset.sp" <<DECK
* acq reset on transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.csparam vsupply = {vdd}
Vdd vdd_src 0 {vdd}
Rdd vdd_src vddl 0.5
Vring ring_src 0 pulse(0 {vdd} 2n 100p 100p 1.1n 2.45n)
Rring ring_src ring 200
Vrst rst_src 0 pwl(0 0 10n 0 10.2n {vdd})
Rrst rst_src rst_n 200
Vref ref 0 0
Vup up 0 0
Vdn dn 0 0
Xacq ring rst_n ref up dn ref_sync restart pfd_clear ref_select start acq locked vddl 0 acq
.control
set num_threads=1
tran 10p 30n
let bad = 0
foreach node ref_sync restart pfd_clear ref_select start acq locked
  meas tran level find v(\$node) at=9n
  if level > 0.1*vsupply and level < 0.9*vsupply
    let bad = bad + 1
  end
  meas tran level find v(\$node) at=29n
  if level > 0.1*vsupply and level < 0.9*vsupply
    let bad = bad + 1
  end
end
meas tran restart_level find v(restart) at=29n
meas tran clear_level find v(pfd_clear) at=29n
meas tran locked_level find v(locked) at=29n
if restart_level < 0.9*vsupply or clear_level < 0.9*vsupply or locked_level > 0.1*vsupply
  let bad = bad + 1
end
echo "netlist_unknowns = \$&bad"
.endc
.end
DECK
ngspice -b "$out/acq_reset.sp" > "$out/acq_reset.log" 2>&1
netlist_unknowns=$(figure netlist_unknowns "$out/acq_reset.log")

echo "rtl_failures = $rtl_failures"
echo "rtl_reset_unknowns = $rtl_unknowns"
echo "netlist_reset_unknowns = $netlist_unknowns"
echo "reset_unknowns = $((rtl_unknowns + netlist_unknowns))"

# CPU time of the simulators this bench ran
times > "$out/times.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$out/times.txt"
