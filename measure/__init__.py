"""Measurements that the Biltick testbenches run on their simulation records."""
