* pnp_array schematic: one pnpMPA on e1 in the centre of eight on e2, in a ring of sixteen dummies
.subckt pnp_array e1 e2 vb iovss
xq1 iovss vb e1 pnpMPA w=1u l=2u m=1
xq2 iovss vb e2 pnpMPA w=1u l=2u m=8
xdummy iovss vb vb pnpMPA w=1u l=2u m=16
.ends
