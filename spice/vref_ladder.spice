* VREF ladder

.subckt vref_ladder vddq vref vss

* Divide vddq in two
XRTOP vddq vref vss rppd w=1u l=58u b=0 ; 15 kohm keeps the draw under 20 uA at fast
XRBOTTOM vref vss vss rppd w=1u l=58u b=0 ; equal to the top leg for vddq/2

* Hold vref against sampler kickback
XCREF vref vss cap_cmim w=28u l=28u ; 1 pF at the low cap corner
.ends vref_ladder
