Ideal integrator and comparator for the noise post script
* Each side is Cf = 1 pF with 1 Gohm across it and a 1 kohm, 1 pF output filter, at 60 C.
* The comparator stage is a 1 kohm divider (input noise of 4kT 2 kohm), and its window is
* 1.05 ns (clock at half of 1.8 V) to 1.2222 ns (latch mean 50 mV below 1.8 V). Its gates
* take 0.8 of the input, and the sampling capacitor copy is 0.5 pF.
.temp 60

* Supply, references and settle-phase levels
Vdd vdd 0 1.8
Vocm vocm 0 0.9
Vp2 p2 0 1.8
Vrsti rsti 0 0
Vrsto rsto 0 0
Vintegw integw 0 0

* Integrator sides
Eap outpa 0 vocm colp 1e6
Cfp colp outpa 1p
Rfp colp outpa 1G
Rsp outpa outp 1k
Csp outp 0 1p
Ean outna 0 vocm coln 1e6
Cfn coln outna 1p
Rfn coln outna 1G
Rsn outna outn 1k
Csn outn 0 1p
Iinj coln colp dc 0 ac 1

* Comparator stage
Vcin cin 0 dc 0 ac 1
Rc1 cin chp 1k
Rc2 chp 0 1k
Vchn chn 0 0
Ecgp cgp 0 cin 0 0.4
Ecgn cgn 0 cin 0 -0.4
Ics 0 csprobe dc 0 ac 1
Ccs csprobe 0 0.5p
Rcs csprobe 0 1G

* Comparator clock and latch nodes
Vclk clkc 0 PWL(0 0 1n 0 1.1n 1.8)
.subckt latch vss
Vlp lp vss PWL(0 1.8 1.2n 1.8 1.6n 0)
Vln ln vss PWL(0 1.8 1.3n 1.8 1.7n 0)
.ends latch
Xcmp 0 latch

* Temperature probe
Rtemp vdd 0 1G

.control
set num_threads=1
op
let temp_c = @rtemp[temp]
write noise.raw
set appendwrite
ac dec 10 10k 1meg
write noise.raw v(outp) v(outn) v(cgp) v(cgn) v(csprobe)
noise v(outp,outn) Iinj dec 100 100k 100g
setplot noise1
write noise.raw onoise_spectrum
noise v(chp,chn) Vcin dec 100 100k 100g
setplot noise3
write noise.raw onoise_spectrum inoise_spectrum
tran 1p 3n
write noise.raw v(clkc) v(xcmp.lp) v(xcmp.ln) v(vdd)
.endc
.end
