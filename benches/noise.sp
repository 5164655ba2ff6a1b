noise probe
R1 a 0 1k
V1 a 0 {vdd}
.control
op
echo "probe_temp = $temp"
print all
.endc
.end
