* Supply power as VDD times the mean current of source vdd from 1 to 5 us
.meas tran supply_ua avg par('-1e6*i(vdd)') from=1u to=5u
.meas tran power_mw param='supply_ua*vdd*1e-3'
