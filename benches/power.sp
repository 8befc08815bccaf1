* NIPAF active power
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice
.include cells/nipaf.spice

* PD falls at 10 us, the mean is taken over 2 ms to 3 ms
.include benches/drive.inc
.param pd_hi={vdd} pd_t=10u

.control
set num_threads=1
tran 2u 3m 0 5u
meas tran ivdd avg i(vdd) from=2m to=3m
if ivdd ge 0
  echo "error: supply current has the wrong sign or is missing"
  quit 1
end
meas tran vsup avg v(vdd) from=2m to=3m
let active_uw = -ivdd*vsup*1e6
let vdda_v = v(xdut.xcore.vdda)[length(time)-1]
echo "active_uw = $&active_uw"
echo "vdda_v = $&vdda_v"
.endc
.end
