* rebquad_sine, extracted by the project
.subckt rebquad_sine
.ends
* rebquad_cosine, extracted by the project
.subckt rebquad_cosine
.ends
* rebquad_combiner, extracted by the project
.subckt rebquad_combiner
.ends
* rebquad_dac
.subckt rebquad_dac
.ends
