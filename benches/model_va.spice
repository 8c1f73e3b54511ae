* Model comparison: the Verilog-A model into 100 kohm.
* The driver sets the model card (hv) from the fit.

N1 store pg 0 hv
Rload store 0 100k
