.subckt comparator clock vref sense decision VIN VSS
Rdecision decision VSS 1k
.ends
