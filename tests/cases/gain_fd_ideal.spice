Ideal fully differential amplifier for the gain and common-mode gain benches
* vod = a0 (vid - vos) + acd (vic - 0.4) and voc = 0.9 + shift + acc (vic - 0.4), with vid = v(coln) - v(colp)
.param a0=500 vos=2m acd=0.01 acc=0.05 shift=0
Vdd vdd 0 1.8
Bop outp 0 V = 0.9 + shift + acc * (0.5 * (v(colp) + v(coln)) - 0.4) + 0.5 * (a0 * (v(coln) - v(colp) - vos) + acd * (0.5 * (v(colp) + v(coln)) - 0.4))
Bon outn 0 V = 0.9 + shift + acc * (0.5 * (v(colp) + v(coln)) - 0.4) - 0.5 * (a0 * (v(coln) - v(colp) - vos) + acd * (0.5 * (v(colp) + v(coln)) - 0.4))
Vocm vocm 0 0.9

* feedback as in the benches, each input 0.5 V below its output
Efbp fbp_out 0 outp 0 1
Vlsp fbp_held fbp_out -0.5
Edp fbp_dm fbp_held vdm 0 -0.5
Ecp fbp fbp_dm vcm 0 1
Lfbp fbp colp 1G
Efbn fbn_out 0 outn 0 1
Vlsn fbn_held fbn_out -0.5
Edn fbn_dm fbn_held vdm 0 0.5
Ecn fbn fbn_dm vcm 0 1
Lfbn fbn coln 1G
Vdm vdm 0 0
Vcm vcm 0 0

.control
set num_threads=1
let run = 0
foreach case nominal doubled swapped shifted

  * change one parameter a case
  alterparam a0=500
  alterparam shift=0
  if run eq 1
    alterparam a0=1000
  end
  if run eq 2
    alterparam a0=-500
  end
  if run eq 3
    alterparam shift=20m
  end
  reset

  * unity gain, then the loop broken with the inputs held
  unset appendwrite
  op
  write gain_{$case}.raw v(outp) v(outn) v(colp) v(coln) v(vocm)
  write cmgain_{$case}.raw v(outp) v(outn) v(colp) v(coln) v(vocm)
  set appendwrite
  let colp_held = v(colp)
  let coln_held = v(coln)
  alter efbp gain=0
  alter efbn gain=0
  alter vlsp dc=$&colp_held
  alter vlsn dc=$&coln_held
  dc vdm -100u 100u 10u
  write gain_{$case}.raw v(outp) v(outn) v(colp) v(coln) v(vocm)
  write cmgain_{$case}.raw v(outp) v(outn) v(colp) v(coln) v(vocm)

  * common-mode sweep at the zero crossing
  let vout_diff = v(outp) - v(outn)
  meas dc vdm_zero find v(vdm) when vout_diff=0
  alter vdm dc=$&vdm_zero
  dc vcm -50m 50m 10m
  write cmgain_{$case}.raw v(outp) v(outn) v(colp) v(coln) v(vocm)

  * close the loop again for the next case
  alter efbp gain=1
  alter efbn gain=1
  alter vlsp dc=-0.5
  alter vlsn dc=-0.5
  alter vdm dc=0
  let run = run + 1
end
.endc
.end
