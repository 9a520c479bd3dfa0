pad_esd capacitance and diode current

vdd vdd 0 {vdd}
vpad pad 0 dc 0 ac 1
Xdut pad vdd 0 pad_esd

.control
set num_threads=1
ac lin 1 1e9 1e9
let cpad_ff = -imag(i(vpad))/(2*pi*1e9)*1e15
echo "cap_ff = $&cpad_ff"

alter vpad dc = -0.2
op
let ineg = abs(i(vpad))*1e12
echo "diode_current_neg_pa = $&ineg"

alter vpad dc = 0.2
op
let ipos = abs(i(vpad))*1e12
echo "diode_current_pos_pa = $&ipos"
.endc

.end
