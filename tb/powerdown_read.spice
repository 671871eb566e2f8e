* eisprobe power-down readout

.control
* Average over 20 whole clock cycles once the leakage has settled
meas tran supply avg v(vdd)
meas tran pd_level min v(pd) from=0.1u to=0.5u
meas tran idd avg i(vdd) from=0.1u to=0.5u
let idd_ua = -idd * 1e6
if pd_level gt supply / 2
  echo "idd_ua = $&idd_ua"
else
  echo "pd fell while enable was low"
end
.endc
