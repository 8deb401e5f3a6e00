* ptat_mismatch: operating point of ptat alone at -20, 27 and 85 C, and at both ends of the supply
vdda vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en vptat ptat

.csparam vdd_nominal={vdd}

.control
set num_threads=1
echo "* ptat operating points" > ptat_mismatch.txt

* supply ends first, at the corner's own temperature
alter vdda dc=1.62
alter ven dc=1.62
op
let level = v(vptat)
echo "supply 1.62 $&level" >> ptat_mismatch.txt
alter vdda dc=1.98
alter ven dc=1.98
op
let level = v(vptat)
echo "supply 1.98 $&level" >> ptat_mismatch.txt
alter vdda dc=$&vdd_nominal
alter ven dc=$&vdd_nominal

foreach temperature -20 27 85
  option temp=$temperature
  op
  let level = v(vptat)
  echo "vptat $temperature $&level" >> ptat_mismatch.txt
end
.endc
.end
