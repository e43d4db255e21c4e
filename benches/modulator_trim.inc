* the dc trim rule on bias, ota1 and trimdac alone, at the operating point of
* the corner. the modulator runs without mismatch, so this copy has its offset.
.include ota1_load.inc
.include ota1_dc.inc
.include ota1_search.inc

.control
echo "trim_code = $code"
.endc
