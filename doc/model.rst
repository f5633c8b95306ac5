The Verilog-A model is described here once it is built.
