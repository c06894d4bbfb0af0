"""SPICE runs"""
