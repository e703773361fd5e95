* ser_load: the serializer's clock input, as the CML output buffer (cml_buf) sees it.
* It stands for another block's input, not a drawn Woolatch device, so plain capacitors model it.
* 50 fF a side: gate capacitance of the serializer's clock distribution first stage plus the
* wire from the buffer to it, as given in the Woolatch architecture (Blocks table, cml_buf).
.subckt ser_load inp inn vss
Cp inp vss 50f
Cn inn vss 50f
.ends ser_load
