import json

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import CODES, MID_CODE
from blocks import characterise, trim_law
from trimming import TRIM_TEMP, TRIM_VDD, band_scaled_table, model_table

# band code 3's table is band code 0's scaled by one characterisation of the band at the mid code
BAND = 3

corner = Corner()
core = require_extracted_core(corner)
tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
table, mims = characterise(tester, range(CODES))
(corner.folder / "model_table.json").write_text(json.dumps(model_table(corner, table, mims, core), indent=1))

section, _ = characterise(tester, [MID_CODE], f"block_band{BAND}", band=BAND)
scaled = band_scaled_table(table, section[MID_CODE])
(corner.folder / f"model_table_band{BAND}.json").write_text(
    json.dumps(model_table(corner, scaled, mims, core) | {"band": BAND}, indent=1))
report(trim_law(table))
