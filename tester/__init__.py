"""The tester's gain extraction for kiecol's test mode: python3 -m tester RECORD."""
from tester.record import (CT_DRAWN, GAIN_MAX, GAIN_MIN, PIXELS, Q, RecordError, ct_fault, dv_fault, gains,
                           main, pixel_fault, read_record, report, worst_pixel)
