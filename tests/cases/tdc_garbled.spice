.subckt tdc start stop cal_zero
XC0 tf3 ts0 sq0 sqb0 vdd vss saff
* the .ends line is missing
