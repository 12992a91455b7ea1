model/cestrel_model_params.sv
model/cestrel_model_inbuf.sv
model/cestrel_model_fanout.sv
model/cestrel_model_pdreplica.sv
model/cestrel_model_segment.sv
model/cestrel_model_pd.sv
model/cestrel_model_div8.sv
model/cestrel_model_clkdet.sv
model/cestrel_model_codebuf.sv
model/cestrel_model_dac.sv
model/cestrel_model_outbuf.sv
model/cestrel_model.sv
