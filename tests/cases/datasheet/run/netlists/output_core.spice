* output_core, extracted by Magic
.subckt output_core D1 D2 PD VSS
.ends
