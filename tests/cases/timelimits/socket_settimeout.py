"""Damaged case (tests/test_time_limits.py): a connection given up after 5 s."""
import socket

s = socket.socket()
s.settimeout(5)
