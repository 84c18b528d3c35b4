"""Figures for the sizing tests"""

FIGURES = dict(peak_ghz=28.5, insertion_loss_db=3.0, return_loss_db=12.0, rejection_14ghz_db=25.0,
               rejection_42ghz_db=10.0, rejection_56ghz_db=22.0)
