* filter_loop: margins of the sakbb follower loop
.include $ROOT/circuits/sakbb_opamp.sp
.include $ROOT/circuits/sakbb.sp

* sakbb with the op-amp output pin split off as drive
* The loop is broken between the op-amp output pin and the node that feeds inn, C1 and the load,
* which opens the negative path through inn and the positive path through C1, mid, R2 and inp alike.
* Breaking at inn would leave the positive path closed. The probe can't go into circuits/, so this
* copy holds the same instances as sakbb with that one node split.
.subckt sakbb_split vdd vss in out drive ena
x1 vdd vss inp out drive ena sakbb_opamp
x2 in inp out vss sakbb_sk
.ends sakbb_split

* make load sweeps the load
.param load=2p

vdd vdd 0 {vdd}
* ena held high by the register file's driver, through its 1 kOhm output
vena ena_drv 0 {vdd}
rena ena_drv ena 1k

vin src 0 dc 0.95
rsrc src in 1k
xdut vdd 0 in out drive ena sakbb_split
cload out 0 {load}

* voltage and current injection at the break
vprobe out drive dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
save v(drive) v(out) i(vprobe)

alter vprobe acmag=1
ac dec 100 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1k 10g

* Middlebrook's combination of the two runs
* i(vprobe) flows from out into drive, so the op-amp delivers -i(vprobe) and the load takes
* 1-i(vprobe) in the current run. Both ratios, and so the loop gain, are positive at DC.
let voltage_ratio = -ac1.v(drive)/ac1.v(out)
let current_ratio = i(vprobe)/(1-i(vprobe))
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
wrdata filter_loop.txt loop_db loop_phase

* phase margin
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let crossover_mhz = crossover/1e6
let pm_deg = 180+crossover_phase
print crossover_mhz pm_deg

* gain margin
* The phase may stay above -180 up to the end of the sweep, so the crossing is searched for here
* and gm_db is printed only where there is one, instead of a measure that would fail.
let size = length(loop_phase)
let index = 1
let found = 0
while index < size
  if loop_phase[index] <= -180
    let found = index
    break
  end
  let index = index+1
end
if found > 0
  let before = found-1
  let share = (-180-loop_phase[before])/(loop_phase[found]-loop_phase[before])
  let gm_db = -(loop_db[before]+share*(loop_db[found]-loop_db[before]))
  let gm_mhz = real(frequency[before]+share*(frequency[found]-frequency[before]))/1e6
  print gm_db gm_mhz
else
  echo "no -180 degree crossing up to 10 GHz"
end
.endc
.end
