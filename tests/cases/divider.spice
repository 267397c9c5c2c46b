* Divider of the test regulators, 3 Mohm
.subckt ldo_divider vout fb vss
rtop vout fb 1.5meg
rbottom fb vss 1.5meg
.ends
