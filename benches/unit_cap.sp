cap_cmim unit of the DAC array at the corner's capacitor models

vdrive drive 0 dc 0 ac 1
xunit drive 0 cap_cmim w=1.8u l=1.8u

.ac lin 1 1meg 1meg

.control
run
let unit = -imag(i(vdrive))/(2*pi*1e6)
let unit_ff = unit*1e15
echo "unit_ff = $&unit_ff"
.endc

.end
