bias block testbench (placeholder)
.include cells/zinda_ref.spice
.include cells/zinda_bias.spice
vdd vdd 0 {vdd}
.control
echo "placeholder = 0"
.endc
.end
