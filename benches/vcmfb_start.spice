HUTIN CMFB start from vcmfb at 0 V and at vdd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/hutin.spice
.include $ROOT/benches/column.spice

* Start level of vcmfb as a share of vdd, set by alterparam
.param start_share=0
.ic v(xdut.vcmfb)={start_share * vdd}

* Supplies and references
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref iref 0 10u
Vcmi_src vcmi_src 0 0.4
Rcmi vcmi_src vcmi 100
Ccmi vcmi 0 10p
Vocm_src vocm_src 0 0.9
Rocm vocm_src vocm 100
Cocm vocm 0 10p
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Zero threshold
Vthp_src vthp_src 0 0.9
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 0.9
Rthn vthn_src vthn 1k
Cthn vthn 0 1p

* Clock and reset, 100 ps edges through 100 ohm, frame 0 at 60 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 52.5n 0 52.6n {vdd})
Rrstn rstn_src rst_n 100

* Neuron and column, four cells on colp in every frame
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Xcolumn colp coln integ vddc 0 vcell vpacket vcell vcell vcell vcell 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column
Cfire fire 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcmfb) v(xdut.init)
setplot const
let frames = 12
let band = 2e-3
let start = 0
while start lt 2
  alterparam start_share = $&start
  reset
  tran 20p 540n

  * Take the output common mode at every strobe, and vcmfb at t = 0 and as rst_n releases
  meas tran vcmfb_initial find v(xdut.vcmfb) at=0
  meas tran vcmfb_released find v(xdut.vcmfb) at=52.5n
  let common = vector(frames)
  let frame = 0
  while frame lt frames
    let t_strobe = 60n + 40n * frame + 37.4n
    meas tran vop find v(outp) at=$&t_strobe
    meas tran von find v(outn) at=$&t_strobe
    let common[frame] = (vop + von) / 2
    let frame = frame + 1
  end

  * Count the frames before the common mode stays within 2 mV of the last strobe's
  let settled = common[frames - 1]
  let count = 0
  let frame = 0
  while frame lt frames
    let level = common[frame]
    let gap_mv = (level - settled) * 1e3
    echo "start $&start: frame $&frame, output common mode $&level V, $&gap_mv mV from the last"
    if abs(common[frame] - settled) gt band
      let count = frame + 1
    end
    let frame = frame + 1
  end

  * Stop unless the last three strobes agree, since the settled value is then not known
  if count gt frames - 3
    echo "start $&start: the output common mode has not settled in $&frames frames"
    print no_such_vector_unsettled
  end
  if start eq 0
    let vcmfb_initial_zero = vcmfb_initial
    let vcmfb_released_zero = vcmfb_released
    let settled_zero = settled
    let frames_from_zero = count
    print vcmfb_initial_zero vcmfb_released_zero settled_zero frames_from_zero
  else
    let vcmfb_initial_vdd = vcmfb_initial
    let vcmfb_released_vdd = vcmfb_released
    let settled_vdd = settled
    let frames_from_vdd = count
    print vcmfb_initial_vdd vcmfb_released_vdd settled_vdd frames_from_vdd
  end
  destroy all
  let start = start + 1
end
.endc
.end
