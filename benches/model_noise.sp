* =============================================================================
* model_noise.sp  Op-amp input noise and the vdda filter, for the model
* =============================================================================
.include benches/opamp_supply.spice
.include benches/opamp_open_loop.spice

.control
set num_threads=1

* Input-referred noise density of the open loop
noise v(out) vdrive dec 40 1meg 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum

* vdd to vdda at 10.7 MHz, the second op-amp drawing its share
alter vdrive acmag=0
alter vsup acmag=1
ac lin 1 10.7e6 10.7e6
let filter_db = db(v(vddop) / v(sup))
if (filter_db > -200) & (filter_db < 20)
  echo "vdda_filter_db = $&filter_db"
end
.endc
.end
