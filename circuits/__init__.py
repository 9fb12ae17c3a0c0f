"""Circuit generators"""
