Fully differential two-stage loop and a common-mode loop for Tian's method
* first stage, inverting, gain 1 with a pole at 400 MHz
g1p ap 0 colp coln 0.5m
g1n an 0 coln colp 0.5m
r1p ap 0 1k
r1n an 0 1k
c1p ap 0 397.88735772973837f
c1n an 0 397.88735772973837f

* second stage, 2 mS into 1 Mohm and 0.2 pF
g2p 0 outp_ota ap an 1m
g2n 0 outn_ota an ap 1m
r2p outp_ota 0 1meg
r2n outn_ota 0 1meg
c2p outp_ota 0 0.2p
c2n outn_ota 0 0.2p

* break at the outputs, driven in antiphase
vinjp outp outp_ota dc 0 ac 1
vinjn outn outn_ota dc 0 ac 1 180
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0 180

* load and capacitive feedback, beta = 1.2/2.1
clp outp 0 0.3p
cln outn 0 0.3p
cfp outp colp 1.2p
cfn outn coln 1.2p
cpp colp 0 0.9p
cpn coln 0 0.9p
lfbp outp colp 1G
lfbn outn coln 1G

* common-mode loop, inverting first stage with a pole at 300 MHz
g3 b 0 vcmfb_ota 0 1m
r3 b 0 1k
c3 b 0 530.5164769729845f
g4 0 cmo b 0 1.5m
r4 cmo 0 1meg
c4 cmo 0 0.5p

* break between the sense capacitor and the controlled gate
vinj vcmfb_ota vcmfb dc 0 ac 1
iinj 0 vcmfb_ota dc 0 ac 0
cgate vcmfb_ota 0 0.2p
csense cmo vcmfb 0.24p
cnode vcmfb 0 0.16p
lcm cmo vcmfb 1G

.control
set num_threads=1
let run = 0
foreach case nominal doubled swapped

  * double the output stages, then reverse their sign
  if run eq 1
    alter g2p gain=2m
    alter g2n gain=2m
    alter g4 gain=3m
  end
  if run eq 2
    alter g2p gain=-1m
    alter g2n gain=-1m
    alter g4 gain=-1.5m
  end

  * inject voltage, then current
  alter vinjp acmag=1
  alter vinjn acmag=1
  alter vinj acmag=1
  alter iinjp acmag=0
  alter iinjn acmag=0
  alter iinj acmag=0
  ac dec 50 10k 10g
  unset appendwrite
  write loop_{$case}.raw v(outp) v(outn) v(outp_ota) v(outn_ota) v(colp) v(coln) i(vinjp) i(vinjn)
  write cmloop_{$case}.raw v(vcmfb_ota) v(vcmfb) i(vinj)
  alter vinjp acmag=0
  alter vinjn acmag=0
  alter vinj acmag=0
  alter iinjp acmag=1
  alter iinjn acmag=1
  alter iinj acmag=1
  ac dec 50 10k 10g
  set appendwrite
  write loop_{$case}.raw v(outp) v(outn) v(outp_ota) v(outn_ota) v(colp) v(coln) i(vinjp) i(vinjn)
  write cmloop_{$case}.raw v(vcmfb_ota) v(vcmfb) i(vinj)
  let run = run + 1
end
.endc
.end
