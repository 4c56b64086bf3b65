Behavioural loop at typical
* Ideal oscillator, divider, detector and pump around the planned filter; a bench, never a block.
.param kvco=160e6 fref=156.25e6 n=32 vlock=0.9 icp=200u
.param rz=16k c1=15p c2=0.25p step=300p t0=2n tdreset=0.6n

* reference, leading the feedback by the step
vref ref 0 pulse(0 1.8 {t0-step} 30p 30p {0.5/fref-30p} {1/fref})

* oscillator excess phase in divided cycles
bphase 0 phi i={kvco/n*(v(vtune)-vlock)}
cphase phi 0 1
rphase phi 0 1e12
bfb fb 0 v={0.9+0.9*tanh(20*sin(2*pi*(fref*(time-t0)+v(phi))))}

* phase-frequency detector
aadc [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aup one refd zero rst up upn ff
adn one fbd zero rst dn dnn ff
.model ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aand [up dn] rst and
.model and d_and(rise_delay={tdreset} fall_delay=1p)
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
adac [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump and filter
bpump 0 vtune i={icp*(v(upa)-v(dna))}
rz vtune vz {rz}
cz vz 0 {c1}
cp vtune 0 {c2}
.ic v(vtune)={vlock} v(vz)={vlock} v(phi)=0

.control
set num_threads=1
tran 5p 0.8u 0 5p uic
wrdata loop_behavioural.txt v(ref) v(fb) v(vtune)
.endc
.end
