../../tests/cases/lab6_adcl_nand2/wcl__adcl_nand2_1.cdl