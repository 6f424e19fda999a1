* supply: the current from vdd at Ibias 1 uA, the n-well driver at its budget
.include conditions.spice
.include circuit.spice
iib vib ibs dc 1u

.control
set num_threads=1
op
let idd = -i(vdd)
let mp7 = -i(vdd)
print idd
echo idd_ua = $&idd
echo altogm bench finished
.endc
.end
