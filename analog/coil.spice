* ==============================================================================
* coil.spice    DCO transformer, pi model of both windings
* ==============================================================================

.subckt coil tankp tankn ctp secp secn cts

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* The series R gives Q = coil_q at 4.0 GHz only. Elsewhere Q scales with f,
* so the tank amplitude grows with f squared across the band.
.param fq        = 4.0e9
.param lpri      = 0.8n
.param lsec      = 0.6n
.param cpri      = 10f
.param csec      = 8f
.param kps       = 0.53
.param rpri      = {6.2831853*fq*lpri/coil_q}
.param rsec      = {6.2831853*fq*lsec/coil_q}

* The secondary is 0.6 nH a side (turns ratio 0.87). With k = 0.53 the base
* swing is about 0.45 of the tank swing, under 0.2 V at 4.0 GHz. At 1.0 nH a
* side the secondary resonated with the base capacitance and the swing
* doubled. The two halves of a winding are not coupled to each other here.

* ------------------------------------------------------------------------------
* Primary, centre tap ctp
* ------------------------------------------------------------------------------

lpp  tankp  mpp  {lpri}
rpp  mpp    ctp  {rpri}
lpn  tankn  mpn  {lpri}
rpn  mpn    ctp  {rpri}
cpp1 tankp  0    {cpri}
cpn1 tankn  0    {cpri}
cpc  ctp    0    {2*cpri}

* ------------------------------------------------------------------------------
* Secondary, centre tap cts
* ------------------------------------------------------------------------------

lsp  secp   msp  {lsec}
rsp  msp    cts  {rsec}
lsn  secn   msn  {lsec}
rsn  msn    cts  {rsec}
csp1 secp   0    {csec}
csn1 secn   0    {csec}
csc  cts    0    {2*csec}

* ------------------------------------------------------------------------------
* Coupling, dotted ends tankp with secp and tankn with secn
* ------------------------------------------------------------------------------

kp   lpp    lsp  {kps}
kn   lpn    lsn  {kps}

.ends coil
