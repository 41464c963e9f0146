.subckt comparator clock vref sense decision trim0 trim1 trim2 trim3 trim4 trim5 calibrate VIN VSS
Rdecision decision VSS 1k
.ends
