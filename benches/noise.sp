* SSB noise figure estimate: .noise with the quad frozen in each state, gain from a running chain
.include chain.inc
.param vdd=3.3

* RUNNING CHAIN, for the conversion gain from the source EMF
vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer
.include ports.inc

* FROZEN CHAIN
* The LO buffer is replaced by a DC split of the quad bases, so its own noise is left out.
vddf vddf 0 {vdd}
xbiasf vddf 0 vcbf vqbf vlobf ilof iinjf iiff irailf vreff bias
xrailf vddf 0 vreff irailf vccf rail
xcoref vccf vddf 0 rff lopf lonf vcbf vqbf iinjf ifpf ifnf mixer_core
xiff vddf 0 ifpf ifnf if_outf iiff vreff if_amp
xlof ilof ilof 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
epos posf 0 vqbf 0 1
eneg negf 0 vqbf 0 1
vpos lopd posf dc 0.2
vneg lond negf dc -0.2
rpos lopd lopf 100 noisy=0
rneg lond lonf 100 noisy=0
vsrcf srcf 0 dc 0 ac 1
rsrcf srcf rff 50 noisy=0
rloadf if_outf 0 1k
cloadf if_outf 0 2p

.tran 1p 40n 30n 2p
.save v(if_out) v(rf) v(rfs)

.control
set num_threads=1
run
linearize v(if_out) v(rf) v(rfs)
.include gain.inc
let emf_i = 2*mean(v(rfs)*cos(2*pi*5.8e9*t))
let emf_q = 2*mean(v(rfs)*sin(2*pi*5.8e9*t))
let gain_emf = if_amplitude/sqrt(emf_i^2 + emf_q^2)
set gain_value = "$&gain_emf"

* FROZEN STATES
* Noise takes the whole circuit, so the transient's save list is dropped first. Each state's
* densities by device go to a text raw file in the run folder, which noise_contributors.tcl ranks.
delete all
set filetype=ascii
noise v(if_outf) vsrcf lin 1 100meg 100meg 1
write noise_state_a.raw
let state_a = onoise_spectrum^2
set state_value = "$&state_a"
alter vpos dc = -0.2
alter vneg dc = 0.2
noise v(if_outf) vsrcf lin 1 100meg 100meg 1
write noise_state_b.raw
let state_b = onoise_spectrum^2

* The source's noise reaches the IF from both sidebands; the signal from one.
let gain_emf = $gain_value
let source_psd = 4*1.380649e-23*290*50*gain_emf^2
let device_psd = ($state_value + state_b)/2
let nf_ssb_db = 10*log10(2 + device_psd/source_psd)
let output_nv = 1e9*sqrt(device_psd)
print gain_emf output_nv nf_ssb_db
.endc
.end
