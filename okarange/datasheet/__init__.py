# Datasheet from a whole sign-off run

from okarange.datasheet.behavioural_model import model_section
from okarange.datasheet.introduction import CONDITIONS, INTRO, PINS, introduction_section, use_text
from okarange.datasheet.layout import (BLOCK_ROLES, CAP_LINE, LEF, MACRO, MACRO_SCHEMATIC,
                                       MIM_FF_PER_UM2, ROOT, capacitor_area, layout_section,
                                       macro_section, pin_place, read_lef)
from okarange.datasheet.offset import offset_section
from okarange.datasheet.page import main, progress, write
from okarange.datasheet.performance import (headroom_section, loops_section, performance_section,
                                            settle_fine)
from okarange.datasheet.power_down import power_down_section
from okarange.datasheet.run import (BLOCKS, COMMAND_BENCHES, CORNERS, FIGURE_LINE, HEADROOM_LINE,
                                    HOT_SUPPLY, DatasheetError, Run, read_json, read_lines,
                                    read_values)
from okarange.datasheet.supply_rejection import (SUPPLY_BANDS, SUPPLY_RANGES, bond_finished,
                                                 supply_currents, supply_section)
from okarange.datasheet.text import EXTRACTED, TABLE, WIDTH, fixed, span_row, table, wrapped
