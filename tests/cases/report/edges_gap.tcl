row leak view schematic corner tt27 value 4.995e-7 note {}
row leak view schematic corner ss85 value 5e-7 note {}
row leak view extracted corner tt27 value 4.995e-7 note {}
row ontime view schematic corner tt27 value 3.003e-7 note {}
row ontime view schematic corner ss85 value 3e-7 note {}
row lvs_match view - corner - value 1 note {}
