"""Shared checking machinery: report records, student GDS loading, template and pin-access checks."""
from zalabs.checks.gdsin import Pins, load_student_gds, pins
from zalabs.checks.pinaccess import pin_access_checks
from zalabs.checks.report import Check, InputError, Report, run_guarded
from zalabs.checks.template import template_checks

__all__ = [
    "Check",
    "InputError",
    "Pins",
    "Report",
    "load_student_gds",
    "pin_access_checks",
    "pins",
    "run_guarded",
    "template_checks",
]
