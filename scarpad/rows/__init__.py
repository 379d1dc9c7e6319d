# ----------------------------------------------------------------------------
# rows    row cells of the scarpad_hv site
# ----------------------------------------------------------------------------

from scarpad.rows.hdff import draw_hdff_x1
from scarpad.rows.hend import draw_hend
from scarpad.rows.hinv import draw_hinv_x2
from scarpad.rows.htap import draw_htap

ROW_CELLS = {
    "hinv_x2": draw_hinv_x2,
    "htap": draw_htap,
    "hend": draw_hend,
    "hdff_x1": draw_hdff_x1,
}
