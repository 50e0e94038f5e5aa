* Channel netlist with a broken element line, which must be refused.
.subckt channel inp inn outp outn
rseries_p inp outp one.5
rseries_n inn outn 1.5
.ends channel
