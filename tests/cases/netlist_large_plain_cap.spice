* Compensation drawn as a plain capacitor
.subckt plain_miller A B
cc A B 2p
.ends
