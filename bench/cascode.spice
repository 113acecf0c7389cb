kembias cascode: lna gain and noise figure at 2.4 ghz with kembias and with ideal bias, against the decoupling on vcas

.include chain.spice
.include nodesets.spice

vsupply supply 0 {vdd}
vpower pdrive 0 0

* decoupling added to the fixture's 5 pf at m2's gate
cadded vcas 0 1f

* the same lna from ideal sources at kembias's voltages, on the same 0.5 ohm supply
rsupplyideal supply vddideal 0.5
videalbias vbiasideal 0 dc 0.78
videalcas vcasideal 0 dc 0.98
caddedideal vcasideal 0 1f
xlnaideal rfinideal rfoutideal vbiasideal vcasideal vddideal 0 lna
vportideal portdriveideal 0 dc 0 ac 0
rportideal portdriveideal rfinideal 50
rloadideal rfoutideal 0 50

.control
set filetype=ascii
op
let kembias_vbias = v(vbias)
let kembias_vcas = v(vcas)
alter videalbias dc = kembias_vbias
alter videalcas dc = kembias_vcas
op
let id_ratio = i(v.xlnaideal.vsense) / i(v.xlna.vsense)
print id_ratio
destroy all

* total decoupling at m2's gate in pf, the fixture's 5 pf and cadded
foreach total 5 10 20 50 100
    let added = ($total - 5) * 1e-12 + 1e-15
    alter cadded c = $&added
    alter caddedideal c = $&added

    alter vport ac = 1
    alter vportideal ac = 0
    ac lin 1 2.4e9 2.4e9
    let gain = db(2 * v(rfout))
    noise v(rfout) vport lin 1 2.4e9 2.4e9 1
    setplot noise1
    let nf = 10 * log10(onoise_spectrum ^ 2 / onoise_rport ^ 2)
    setplot ac1
    let kembias_gain = gain
    let kembias_nf = noise1.nf

    alter vport ac = 0
    alter vportideal ac = 1
    ac lin 1 2.4e9 2.4e9
    let gain = db(2 * v(rfoutideal))
    noise v(rfoutideal) vportideal lin 1 2.4e9 2.4e9 1
    setplot noise2
    let nf = 10 * log10(onoise_spectrum ^ 2 / onoise_rportideal ^ 2)
    setplot ac2
    let loss = gain - ac1.kembias_gain
    let excess = ac1.kembias_nf - noise2.nf
    echo "gain_loss_db_$total = $&loss"
    echo "nf_excess_db_$total = $&excess"
    destroy all
end
.endc
.end
